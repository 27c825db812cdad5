Zanotch iip3 bench: two tones at 5.20 and 5.22 GHz
* ---------------------------------------------------------------------------
* iip3.sp -- third-order intercept from a two-tone transient
* ---------------------------------------------------------------------------
.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bias_guess.spice
.param cap_code=64 tail_code=16

* supplies
Vcc      vcc 0 {vdd}
Vdd      vdd 0 {vdd_core}

* enables held on
Vbias    bias_drive 0 {vdd_core}
Vload    load_drive 0 {vdd_core}
Vnegr    negr_drive 0 {vdd_core}
Rbias    bias_drive bias_en 1k
Rload    load_drive load_en 1k
Rnegr    negr_drive negr_en 1k

* two -30 dBm tones from 50 Ohm
Vsrc     src mid dc 0 ac 1 sin(0 20m 5.20e9)
Vsecond  mid 0 sin(0 20m 5.22e9)
Rsrc     src rf_in 50

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

.include $ROOT/benches/trim_search.spice

.control
set num_threads=1
save v(rf_out)
tran 5p 150n 0 5p
wrdata iip3.txt v(rf_out)
.endc
.end
