Zanotch pd_from_on bench: power-down current after a power-down from on
* ---------------------------------------------------------------------------
* pd_from_on.sp -- both rails after the power-down sequence, clock running
* ---------------------------------------------------------------------------
.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice

* Codes of the highest power-down current at ff_hot (design notes, section 1.10)
.param cap_code=0 tail_code=31

* Gear with 1 TOhm from every node to ground (about 1 pA a node), as in the
* wakeup bench, because vcc_sw and Q2 switch here as they do there.
.option method=gear rshunt=1e12 itl4=100 reltol=1e-3

* supplies
Vcc      vcc 0 {vdd}
Vdd      vdd 0 {vdd_core}

* clock, reset and enable through 50 Ohm
* The reset pulse sets every flop first, since a failed operating point would
* leave them in any state. enable is high from 50 to 700 ns, 10 ns ahead of a
* clock edge each way, so the sequencer runs the whole power-up and then the
* whole power-down, which ends near 910 ns.
Vclk     clk_drive 0 pulse(0 {vdd_core} 10n 1n 1n 11.5n 25n)
Vrst     rst_drive 0 pwl(0 0 40n 0 41n {vdd_core})
Venable  enable_drive 0 pwl(0 0 50n 0 51n {vdd_core} 700n {vdd_core} 701n 0)
Rclk     clk_drive clk 50
Rrst     rst_drive rst_n 50
Renable  enable_drive enable 50

* pin capacitance
Cclk     clk 0 100f
Crst     rst_n 0 10f
Cenable  enable 0 10f

* sequencer in Icarus
* The synthesised sequencer's cells stop ngspice with 'timestep too small'
* when clocked through a sequence (design notes, section 1.13), so the
* sequence comes from the RTL. The bridge thresholds must be equal, or every
* clock edge passes through X and clocks the flops twice.
Ain      [clk rst_n enable] [clk_d rst_n_d enable_d] logic_in
Aseq     [clk_d rst_n_d enable_d] [bias_d load_d negr_d ready_d] sequencer_rtl
Aout     [bias_d load_d negr_d ready_d] [bias_raw load_raw negr_raw ready_raw] logic_out
.model logic_in  adc_bridge in_low={vdd_core/2} in_high={vdd_core/2} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd_core} t_rise=100p t_fall=100p
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* kit buffers
Xbuf_bias   bias_en bias_raw  vdd 0 sg13g2_buf_2
Xbuf_load   load_en load_raw  vdd 0 sg13g2_buf_2
Xbuf_negr   negr_en negr_raw  vdd 0 sg13g2_buf_2
Xbuf_ready  ready   ready_raw vdd 0 sg13g2_buf_2
Cready      ready   0 10f

* synthesised sequencer, idle
* It shares vdd, clk and rst_n with the macro's pins and its enable is held
* low, so its leakage and the clock stop's input current count in the rails
* while its clock stays gated off.
Xseq     clk rst_n 0 bias_idle load_idle negr_idle ready_idle vdd 0 sequencer

* The operating point at ss and 85 C failed every gmin and source step with
* the pair at the coil's terminals until the clock stop's nodes were given
* their reset values as a starting guess, as in the pd bench (design notes,
* section 1.40).
.nodeset v(xseq.awake)=0 v(xseq.stay_awake)=0 v(xseq.stoppable_clk)=0 v(xseq.gated_clk)=0

* quiet 50 Ohm source
Vsrc     src 0 0
Rsrc     src rf_in 50

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

.control
set num_threads=1
save i(Vcc) i(Vdd) v(vdd) v(enable) v(bias_en) v(ready)
tran 1n 4u 0 1n
let half = 0.5 * vecmax(v(vdd))
let stop = vecmax(time)
let last = length(v(bias_en)) - 1

* sequence
* ready must have risen, or the amplifier never came up and the figure
* would be that of a power-down operating point. Each check sets its flag
* only on success, because a condition on a missing vector reads as false.
let ready_rose = 0
if vecmax(v(ready)) > half
  let ready_rose = 1
end
if ready_rose = 0
  echo "Error: ready never rose"
  quit 1
end
let bias_down = 0
if v(bias_en)[last] < half
  let bias_down = 1
end
if bias_down = 0
  echo "Error: bias_en still high at the end of the run"
  quit 1
end
meas tran ready_on when v(ready)=$&half rise=1
meas tran enable_off when v(enable)=$&half fall=1
meas tran sequence_end when v(bias_en)=$&half fall=1 td=$&enable_off
let ready_ns = 1e9 * ready_on
let sequence_ns = 1e9 * (sequence_end - enable_off)
echo "ready_ns = $&ready_ns"
echo "sequence_ns = $&sequence_ns"

* window
* ngspice clips a measure's window to the run without a word, so a window
* that ends after the run stops the deck with an error.
let window_start = sequence_end + 2u
let window_stop = sequence_end + 3u
let window_inside = 0
if window_stop <= stop
  let window_inside = 1
end
if window_inside = 0
  echo "Error: the averaging window ends after the run"
  quit 1
end

* current from both rails
meas tran vcc_current avg i(Vcc) from=$&window_start to=$&window_stop
meas tran vdd_current avg i(Vdd) from=$&window_start to=$&window_stop
let current_ua = -1e6 * (vcc_current + vdd_current)
echo "current_ua = $&current_ua"
.endc
.end
