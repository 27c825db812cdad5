Zanotch pd bench: power-down current with the clock running
* ---------------------------------------------------------------------------
* pd.sp -- both rails in power-down, sequencer at transistor level
* ---------------------------------------------------------------------------
.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice
* codes of the highest power-down current at ff_hot (design notes, section 1.10)
.param cap_code=0 tail_code=31

* The operating point failed with ss MOS and wcs passives at 1.89 V and 85 C.
* 1 TOhm from every node to ground (about 1 pA a node) gives it a solution.
.option rshunt=1e12

* With lna_core extracted it failed again at ss_cold and ss_hot until the
* amplifier's nodes were given their power-down value, 0 V, as a starting
* guess (design notes, section 1.34).
.nodeset v(xdut.cas)=0 v(xdut.col)=0 v(xdut.emit)=0 v(xdut.bias_q1)=0 v(xdut.bias_q2)=0
+ v(xdut.xcore.base_q2)=0

* supplies
Vcc      vcc 0 {vdd}
Vdd      vdd 0 {vdd_core}

* clock, reset and enable through 50 Ohm
* A reset pulse sets every flop first, since a failed operating point would
* leave them in any state.
Vclk     clk_drive 0 pulse(0 {vdd_core} 10n 1n 1n 11.5n 25n)
Vrst     rst_drive 0 pwl(0 0 40n 0 41n {vdd_core})
Venable  enable_drive 0 0
Rclk     clk_drive clk 50
Rrst     rst_drive rst_n 50
Renable  enable_drive enable 50

* synthesised sequencer and kit buffers
* Every gmin and source step failed at ss and 85 C until the clock stop's
* nodes were given their reset values as a starting guess.
Xseq        clk rst_n enable bias_raw load_raw negr_raw ready_raw vdd 0 sequencer
.nodeset v(xseq.awake)=0 v(xseq.stay_awake)=0 v(xseq.stoppable_clk)=0 v(xseq.gated_clk)=0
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
save i(Vcc) i(Vdd) v(bias_en) v(xdut.vcc_sw)
tran 1n 1.45u 0 1n
meas tran vcc_current avg i(Vcc) from=0.45u to=1.45u
meas tran vdd_current avg i(Vdd) from=0.45u to=1.45u
let current_ua = -1e6 * (vcc_current + vdd_current)
echo "current_ua = $&current_ua"
.endc
.end
