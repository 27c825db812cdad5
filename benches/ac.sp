Zanotch ac bench: trim search, gain, image rejection, S11 and noise
* ---------------------------------------------------------------------------
* ac.sp -- small-signal figures after trim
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
* The source resistor is noiseless, so .noise gives the added noise alone.
Vsrc     src 0 dc 0 ac 1
Rsrc     src rf_in 50 noisy=0

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

.include $ROOT/benches/trim_search.spice

.control
set num_threads=1

* image band
ac lin 21 3.49e9 3.51e9
let gain = vdb(rf_out) - vdb(rf_in)
meas ac image_worst max gain from=3.49e9 to=3.51e9
set image_db = "$&image_worst"

* wanted band and match
ac lin 21 5.15e9 5.35e9
let gain = vdb(rf_out) - vdb(rf_in)
let s11 = db(2*v(rf_in) - 1)
meas ac gain_wanted find gain at=5.2e9
meas ac s11_worst max s11 from=5.15e9 to=5.35e9
let rejection_db = gain_wanted - $image_db
set gain_db = "$&gain_wanted"
set rejection_db = "$&rejection_db"
set s11_db = "$&s11_worst"

* noise figure
* The input-referred density squared is averaged over 5.19 to 5.21 GHz.
* ngspice's integrated total read NaN at ss MOS with bcs passives and HBT at
* -40 C while the spectrum was sound, so the spectrum is used. It is the plot
* before the integrated one, whose name changes from run to run.
noise v(rf_out) Vsrc lin 21 5.19e9 5.21e9
setplot previous
let nf_db = 10*log10(1 + mean(inoise_spectrum^2)/(4*1.380649e-23*290*50))

echo "gain_db = $gain_db"
echo "rejection_db = $rejection_db"
echo "s11_db = $s11_db"
echo "nf_db = $&nf_db"
.endc
.end
