Zanotch channels bench: trim and image rejection for channels 36 and 64
* ---------------------------------------------------------------------------
* channels.sp -- band-edge channels trimmed and rejection measured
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

* 50 Ohm source
Vsrc     src 0 dc 0 ac 1
Rsrc     src rf_in 50

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

* ---------------------------------------------------------------------------
* Channel 36: wanted 5.18 GHz, image 3.48 GHz
* ---------------------------------------------------------------------------

.control
set image_hz = 3.48e9
.endc

.include $ROOT/benches/trim_search.spice

.control
ac lin 21 $image_low $image_high
let gain = vdb(rf_out) - vdb(rf_in)
meas ac image_worst max gain from=$image_low to=$image_high
set image_36 = "$&image_worst"

ac lin 1 5.18e9 5.18e9
let gain = vdb(rf_out) - vdb(rf_in)
let rejection = gain - $image_36
let margin = $cap_code
if $cap_code > 63
  let margin = 127 - $cap_code
end
set channel36_rejection_db = "$&rejection"
set channel36_code_margin = "$&margin"
set channel36_cap_code = $cap_code
set channel36_tail_code = $tail_code

set image_hz = 3.62e9
.endc

* ---------------------------------------------------------------------------
* Channel 64: wanted 5.32 GHz, image 3.62 GHz
* ---------------------------------------------------------------------------

.include $ROOT/benches/trim_search.spice

.control
ac lin 21 $image_low $image_high
let gain = vdb(rf_out) - vdb(rf_in)
meas ac image_worst max gain from=$image_low to=$image_high
set image_64 = "$&image_worst"

ac lin 1 5.32e9 5.32e9
let gain = vdb(rf_out) - vdb(rf_in)
let rejection = gain - $image_64
let margin = $cap_code
if $cap_code > 63
  let margin = 127 - $cap_code
end

echo "channel36_rejection_db = $channel36_rejection_db"
echo "channel36_code_margin = $channel36_code_margin"
echo "channel36_cap_code = $channel36_cap_code"
echo "channel36_tail_code = $channel36_tail_code"
echo "channel64_rejection_db = $&rejection"
echo "channel64_code_margin = $&margin"
echo "channel64_cap_code = $cap_code"
echo "channel64_tail_code = $tail_code"
.endc
.end
