Zanotch wakeup bench: whole circuit with the sequencer, two tones
* ---------------------------------------------------------------------------
* wakeup.sp -- wake-up time, power and rejection in the time domain
* ---------------------------------------------------------------------------
.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice
.param cap_code=64 tail_code=16 search=1
.csparam ready_full={vdd_core}

* The whole circuit with the sequencer runs 0.8 us at RF steps. reltol=1e-3
* takes about a third of the time of 1e-4, and the time-domain rejection it
* gives is compared with a 1e-4 run in the design notes.
.option reltol=1e-3

* Workaround: at ff_cold the transient stopped with 'timestep too small' on
* Q1 as load_en rose, with the trapezoidal rule at reltol 1e-3 and 1e-4.
* Gear integration with 1 TOhm from every node to ground (about 1 pA a node)
* ran on past that point.
.option method=gear rshunt=1e12

* supplies
Vcc      vcc 0 {vdd}
Vdd      vdd 0 {vdd_core}

* equal -30 dBm tones from 50 Ohm
Vsrc     src mid dc 0 ac 1 sin(0 20m 5.2e9)
Vimage   mid 0 sin(0 20m 3.5e9)
Rsrc     src rf_in 50

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

.if (search == 1)

* enables held on for the trim search
Vbias    bias_drive 0 {vdd_core}
Vload    load_drive 0 {vdd_core}
Vnegr    negr_drive 0 {vdd_core}
Rbias    bias_drive bias_en 1k
Rload    load_drive load_en 1k
Rnegr    negr_drive negr_en 1k

.else

* clock, reset and enable through 50 Ohm
* enable rises 10 ns ahead of a clock edge, so ready rises near 512 ns. The
* final window (tones.py, last 200 ns) opens at 600 ns, after ready's 20 ns.
Vclk     clk_drive 0 pulse(0 {vdd_core} 10n 1n 1n 11.5n 25n)
Vrst     rst_drive 0 pwl(0 0 40n 0 41n {vdd_core})
Venable  enable_drive 0 pwl(0 0 50n 0 51n {vdd_core})
Rclk     clk_drive clk 50
Rrst     rst_drive rst_n 50
Renable  enable_drive enable 50

* sequencer in Icarus
* The bridge thresholds must be equal, or every clock edge passes through X
* and clocks the flops twice.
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

.endif

.include $ROOT/benches/trim_search.spice

.control
set num_threads=1
alterparam search = 0
reset
save v(rf_out) v(vcc) v(vdd) i(Vcc) i(Vdd) v(ready) v(bias_en) v(load_en) v(negr_en)
* Steps are held to 20 ps. With the narrower pair, Q2 stopped the run with
* 'timestep too small' as load_en rose at ff_hot (design notes, section 1.38).
tran 10p 0.8u 0 20p
let power = -(v(vcc)*i(Vcc) + v(vdd)*i(Vdd))
let ready_level = v(ready) / ready_full
wrdata wakeup.txt v(rf_out) power ready_level

* enables for the datasheet's wake-up plot
let bias_level = v(bias_en) / ready_full
let load_level = v(load_en) / ready_full
let negr_level = v(negr_en) / ready_full
wrdata wakeup_enables.txt bias_level load_level negr_level ready_level
.endc
.end
