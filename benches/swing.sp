Zanotch swing bench: HBT VCE through power-up, large signals and power-down
* ---------------------------------------------------------------------------
* swing.sp -- largest HBT VCE, with both power-down orders
* ---------------------------------------------------------------------------
.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice
.param cap_code=64 tail_code=16
.param idle={vdd_core} negr_off=300n load_off=330n bias_off=400n
.param wanted_hz=5.2e9

* Two 500 ns runs at RF steps, both at the band's frequency of highest
* collector gain. The peak VCE at ff_cold reads 1.5 mV higher at reltol=1e-3
* than at 1e-4, and 1e-3 takes two thirds of the time.
.option reltol=1e-3

* supplies
Vcc      vcc 0 {vdd}
Vdd      vdd 0 {vdd_core}

* enables
* idle is the level before power-up and after power-down. It is high for the
* search and low for the transients.
Vbias    bias_drive 0 pwl(0 {idle} 10n {idle} 11n {vdd_core} {bias_off} {vdd_core} {bias_off+1n} 0)
Vload    load_drive 0 pwl(0 {idle} 60n {idle} 61n {vdd_core} {load_off} {vdd_core} {load_off+1n} 0)
Vnegr    negr_drive 0 pwl(0 {idle} 130n {idle} 131n {vdd_core} {negr_off} {vdd_core} {negr_off+1n} 0)
Rbias    bias_drive bias_en 1k
Rload    load_drive load_en 1k
Rnegr    negr_drive negr_en 1k

* -30 dBm wanted and -20 dBm image from 50 Ohm
Vsrc     src mid dc 0 ac 1 sin(0 20m {wanted_hz})
Vimage   mid 0 sin(0 63.2m 3.5e9)
Rsrc     src rf_in 50

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

.include $ROOT/benches/trim_search.spice

.control
set num_threads=1

* wanted tone at the collector's gain peak in band
* The load tank moves with the passives corner, so the peak can sit at
* either edge of 5.15 to 5.35 GHz.
ac lin 41 5.15e9 5.35e9
let collector_db = db(v(xdut.col)/(v(src) - v(mid)))
meas ac wanted_hz max_at collector_db from=5.15e9 to=5.35e9
meas ac collector_gain_db max collector_db from=5.15e9 to=5.35e9
alterparam wanted_hz = $&wanted_hz
reset

* DC operating point, enabled
op
let vce_q1_dc = v(xdut.cas) - v(xdut.emit)
let vbc_q1_dc = v(xdut.bias_q1) - v(xdut.cas)
let vce_q2_dc = v(xdut.col) - v(xdut.cas)
let vbc_q2_dc = v(xdut.bias_q2) - v(xdut.col)
let vce_diode_dc = v(xdut.xbias.ndiode) - v(xdut.xbias.nemit)
let vce_sink_dc = v(xdut.iref_pair) - v(xdut.xbias.pemit)
echo "vce_q1_dc_v = $&vce_q1_dc"
echo "vbc_q1_dc_v = $&vbc_q1_dc"
echo "vce_q2_dc_v = $&vce_q2_dc"
echo "vbc_q2_dc_v = $&vbc_q2_dc"
echo "vce_diode_dc_v = $&vce_diode_dc"
echo "vce_sink_dc_v = $&vce_sink_dc"

save v(xdut.col) v(xdut.cas) v(xdut.emit) v(xdut.xbias.ndiode) v(xdut.xbias.nemit)
+    v(xdut.iref_pair) v(xdut.xbias.pemit)
alterparam idle = 0

* normal order
reset
tran 5p 500n 0 10p
let vce_q1 = v(xdut.cas) - v(xdut.emit)
let vce_q2 = v(xdut.col) - v(xdut.cas)
let vce_bias = max(v(xdut.xbias.ndiode) - v(xdut.xbias.nemit), v(xdut.iref_pair) - v(xdut.xbias.pemit))
meas tran q1_normal max vce_q1
meas tran q2_normal max vce_q2
meas tran bias_normal max vce_bias
set q1_normal = "$&q1_normal"
set q2_normal = "$&q2_normal"
set bias_normal = "$&bias_normal"

* reset from on: every enable falls at once
alterparam load_off = 300n
alterparam bias_off = 300n
reset
tran 5p 500n 0 10p
let vce_q1 = v(xdut.cas) - v(xdut.emit)
let vce_q2 = v(xdut.col) - v(xdut.cas)
let vce_bias = max(v(xdut.xbias.ndiode) - v(xdut.xbias.nemit), v(xdut.iref_pair) - v(xdut.xbias.pemit))
meas tran q1_reset max vce_q1
meas tran q2_reset max vce_q2
meas tran bias_reset max vce_bias

echo "vce_q1_normal_v = $q1_normal"
echo "vce_q2_normal_v = $q2_normal"
echo "vce_bias_normal_v = $bias_normal"
echo "vce_q1_reset_v = $&q1_reset"
echo "vce_q2_reset_v = $&q2_reset"
echo "vce_bias_reset_v = $&bias_reset"
let reset_worst = max(max(q1_reset, q2_reset), bias_reset)
let worst = max(max(reset_worst, $q1_normal), max($q2_normal, $bias_normal))
echo "vce_reset_max_v = $&reset_worst"
echo "vce_max_v = $&worst"
.endc
.end
