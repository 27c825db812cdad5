Zanotch curves bench: gain, S11, noise figure and rejection against cap code
* ---------------------------------------------------------------------------
* curves.sp -- datasheet curves after trim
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

* 50 Ohm source, noiseless
Vsrc     src 0 dc 0 ac 1
Rsrc     src rf_in 50 noisy=0

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

.include $ROOT/benches/trim_search.spice

.control
set num_threads=1
set trimmed = $cap_code

* gain and match, 3 to 6 GHz
ac lin 301 3e9 6e9
let gain = vdb(rf_out) - vdb(rf_in)
let s11 = db(2*v(rf_in) - 1)
wrdata curves_ac.txt gain s11

* noise figure in the band
* inoise_spectrum is referred to the noiseless source, so F = 1 + its
* density squared over the source resistor's 4kTR. The spectrum is the plot
* before the integrated one, whose name changes from run to run.
noise v(rf_out) Vsrc lin 41 5.0e9 5.4e9
setplot previous
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata curves_nf.txt nf

* rejection against cap code, 12 codes either side of the trimmed one
let first = $trimmed - 12
let last = $trimmed + 12
if first < 0
  let first = 0
end
if last > 127
  let last = 127
end
set code = "$&first"
set last = "$&last"
echo "* cap_code rejection_db" > curves_codes.txt
while $code <= $last
  alterparam cap_code = $code
  reset
  ac lin 21 3.49e9 3.51e9
  let image_gain = vdb(rf_out) - vdb(rf_in)
  meas ac image_db max image_gain from=3.49e9 to=3.51e9
  set image = "$&image_db"
  ac lin 3 5.19e9 5.21e9
  let wanted_gain = vdb(rf_out) - vdb(rf_in)
  meas ac wanted_db find wanted_gain at=5.2e9
  let rejection = wanted_db - $image
  echo "$code $&rejection" >> curves_codes.txt
  let next = $code + 1
  set code = "$&next"
end

echo "cap_code = $trimmed"
echo "tail_code = $tail_code"
.endc
.end
