Zanotch two-tone bench: rejection under a large image
* ---------------------------------------------------------------------------
* two_tone.sp -- rejection with a large image after trim
* ---------------------------------------------------------------------------
.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bias_guess.spice
.param cap_code=64 tail_code=16

* tone levels, available power into 50 Ohm
.param wanted_dbm=-30 image_dbm=-20
.param image_level={image_dbm}
.param wanted_emf={sqrt(0.4*pow(10, wanted_dbm/10))}
.param image_emf={sqrt(0.4*pow(10, image_level/10))}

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

* wanted and image tones in one 50 Ohm source
Vsrc     src mid dc 0 ac 1 sin(0 {wanted_emf} 5.2e9)
Vimage   mid 0 sin(0 {image_emf} 3.5e9)
Rsrc     src rf_in 50

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

.include $ROOT/benches/trim_search.spice

.control
set num_threads=1

* The tones start at zero phase from the operating point. The trap and the
* pair's common mode settle within 20 ns, and the last 20 ns (two common
* periods of 5.2 and 3.5 GHz) are projected by the post script.
save v(rf_out) v(src)
tran 5p 40n 0 5p
wrdata two_tone.txt v(rf_out) v(src)
.endc
.end
