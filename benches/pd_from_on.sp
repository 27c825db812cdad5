Zanotch pd_from_on bench: power-down current after a power-down from on
* ---------------------------------------------------------------------------
* pd_from_on.sp -- both rails after the power-down sequence, clock running
* ---------------------------------------------------------------------------
.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice

* Codes of the highest power-down current at ff_hot (design notes, section 1.10)
.param cap_code=0 tail_code=31

* Workaround: the run stops with 'timestep too small' at a clock edge while
* the sequencer is awake, on a logic pin or on Q1, at some corners and codes.
* Gear, 1 TOhm from every node to ground (about 1 pA a node), 100 Newton
* steps a time point, 100 fF at the clock pin and reltol=1e-3 ran ss_cold and
* ss_hot here, and no option set tried yet runs every corner.
.option method=gear rshunt=1e12 itl4=100 reltol=1e-3

* supplies
Vcc      vcc 0 {vdd}
Vdd      vdd 0 {vdd_core}

* clock, reset and enable through 50 Ohm
* The reset pulse sets every flop first, since a failed operating point would
* leave them in any state. enable is high from 60 ns to 1 us, so the
* sequencer runs the whole power-up and then the whole power-down.
Vclk     clk_drive 0 pulse(0 {vdd_core} 10n 1n 1n 11.5n 25n)
Vrst     rst_drive 0 pwl(0 0 40n 0 41n {vdd_core})
Venable  enable_drive 0 pwl(0 0 60n 0 61n {vdd_core} 1u {vdd_core} 1.001u 0)
Rclk     clk_drive clk 50
Rrst     rst_drive rst_n 50
Renable  enable_drive enable 50

* pin capacitance
Cclk     clk 0 100f
Crst     rst_n 0 10f
Cenable  enable 0 10f

* synthesised sequencer and kit buffers
Xseq        clk rst_n enable bias_raw load_raw negr_raw ready_raw vdd 0 sequencer
Xbuf_bias   bias_en bias_raw  vdd 0 sg13g2_buf_2
Xbuf_load   load_en load_raw  vdd 0 sg13g2_buf_2
Xbuf_negr   negr_en negr_raw  vdd 0 sg13g2_buf_2
Xbuf_ready  ready   ready_raw vdd 0 sg13g2_buf_2
Cready      ready   0 10f

* quiet 50 Ohm source
Vsrc     src 0 0
Rsrc     src rf_in 50

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

.control
set num_threads=1
save i(Vcc) i(Vdd) v(vdd) v(enable) v(bias_en) v(negr_en) v(ready)
tran 1n 4.5u 0 1n
let half = 0.5 * vecmax(v(vdd))
let stop = 4.5u

* sequence
* ready must have risen, or the amplifier never came up and the figure
* would be that of a power-down operating point.
meas tran ready_on when v(ready)=$&half rise=1
meas tran enable_off when v(enable)=$&half fall=1
meas tran sequence_end when v(bias_en)=$&half fall=1 td=$&enable_off
let ready_ns = 1e9 * ready_on
let sequence_ns = 1e9 * (sequence_end - enable_off)
echo "ready_ns = $&ready_ns"
echo "sequence_ns = $&sequence_ns"

* The window follows the measured end, so it is checked against the run here.
let window_start = sequence_end + 2u
let window_stop = sequence_end + 3u
if window_stop > stop
  echo "Error: the averaging window ends after the run"
end

* current from both rails
meas tran vcc_current avg i(Vcc) from=$&window_start to=$&window_stop
meas tran vdd_current avg i(Vdd) from=$&window_start to=$&window_stop
let current_ua = -1e6 * (vcc_current + vdd_current)
echo "current_ua = $&current_ua"
.endc
.end
