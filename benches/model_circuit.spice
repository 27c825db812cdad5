* ---------------------------------------------------------------------------
* model_circuit.spice -- whole circuit trimmed for one channel
* ---------------------------------------------------------------------------
* Included by benches/model.py after the corner's header, the cell netlists
* and a control block that sets wanted_hz, image_hz (the trim search's
* image) and image_file, where the image window's gain is written.

.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice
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

* 50 Ohm source
Vsrc     src 0 dc 0 ac 1
Rsrc     src rf_in 50

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

.include $ROOT/benches/trim_search.spice

.control
* reference node for the block runs
op
let reference_v = v(xdut.iref_pair)
echo "iref_pair_v = $&reference_v"

ac lin 1 $wanted_hz $wanted_hz
let gain = db(v(rf_out)/v(rf_in))
echo "circuit_gain_db = $&gain"

* image window, 1 MHz steps
let image_low = $image_hz - 10e6
let image_high = $image_hz + 10e6
set image_low = "$&image_low"
set image_high = "$&image_high"
ac lin 21 $image_low $image_high
let image_db = db(v(rf_out)/v(rf_in))
wrdata $image_file image_db
.endc
