Zanotch channel bench: trim and image rejection for one channel
* ---------------------------------------------------------------------------
* channel.sp -- one channel trimmed, for the trim table
* ---------------------------------------------------------------------------
.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bias_guess.spice
.param cap_code=64 tail_code=16

* channel number, wanted and image frequency
* The IF is 0.85 GHz with a low-side LO, so the image lies 1.7 GHz below.
.param channel=36
.csparam channel_number={channel}
.csparam wanted_hz={5e9 + 5e6*channel}
.csparam image_hz={5e9 + 5e6*channel - 1.7e9}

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

* The frequencies are copied into variables before the first analysis, while
* the constants are still the current plot.
.control
set image_hz = "$&image_hz"
set wanted_hz = "$&wanted_hz"
set channel_number = "$&channel_number"
.endc

.include $ROOT/benches/trim_search.spice

.control
* image band as the search judged it
ac lin 21 $image_low $image_high
let gain = vdb(rf_out) - vdb(rf_in)
meas ac image_worst max gain from=$image_low to=$image_high
set image_db = "$&image_worst"

ac lin 1 $wanted_hz $wanted_hz
let gain = vdb(rf_out) - vdb(rf_in)
let rejection = gain - $image_db
let margin = $cap_code
if $cap_code > 63
  let margin = 127 - $cap_code
end

echo "channel = $channel_number"
echo "cap_code = $cap_code"
echo "tail_code = $tail_code"
echo "rejection_db = $&rejection"
echo "code_margin = $&margin"
.endc
.end
