Zanotch stability bench: trap ring after the pair is enabled
* ---------------------------------------------------------------------------
* stability.sp -- ring at the trimmed code, the code above, bias off
* ---------------------------------------------------------------------------
.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice
.param cap_code=64 tail_code=16
.param bias_final={vdd_core} negr_start={vdd_core} negr_delay=1n

* 1 TOhm to ground from each node helps the operating points near the bias
* and adds no damping that the trap would notice.
.option rshunt=1e12

* supplies
Vcc      vcc 0 {vdd}
Vdd      vdd 0 {vdd_core}

* enables
* negr_en starts high for the search, then low so that each transient
* starts from a settled bias and enables the pair at negr_delay. The bias-off
* case starts biased too and turns bias and load off at 1 ns, because with
* every HBT at femtoamps its own operating point fails on the self-heating
* nodes at some corners.
Vbias    bias_drive 0 pulse({vdd_core} {bias_final} 1n 1n 1n 1 2)
Vload    load_drive 0 pulse({vdd_core} {bias_final} 1n 1n 1n 1 2)
Vnegr    negr_drive 0 pulse({negr_start} {vdd_core} {negr_delay} 1n 1n 1 2)
Rbias    bias_drive bias_en 1k
Rload    load_drive load_en 1k
Rnegr    negr_drive negr_en 1k

* quiet 50 Ohm source
Vsrc     src 0 dc 0 ac 1
Rsrc     src rf_in 50

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

.include $ROOT/benches/trim_search.spice

.control
set num_threads=1
save v(xdut.x) v(xdut.y)
alterparam negr_start = 0

* trimmed code
reset
tran 10p 600n 0 50p
let trap = v(xdut.x) - v(xdut.y)
meas tran ring_trim pp trap from=500n to=600n
set ring_trim = "$&ring_trim"

* code above
let above = $tail_code + 1
if above > 31
  echo "note: tail code 31 is the highest, so the code above is 31 again"
  let above = 31
end
alterparam tail_code = $&above
reset
tran 10p 600n 0 50p
let trap = v(xdut.x) - v(xdut.y)
meas tran ring_above pp trap from=500n to=600n
set ring_above = "$&ring_above"

* bias off 100 ns before negr_en rises
alterparam tail_code = $tail_code
alterparam bias_final = 0
alterparam negr_delay = 101n
reset
tran 10p 700n 0 50p
let trap = v(xdut.x) - v(xdut.y)
meas tran ring_off pp trap from=600n to=700n

let ring_trim_mv = 500 * $ring_trim
let ring_above_mv = 500 * $ring_above
let ring_bias_off_mv = 500 * ring_off
let ring_mv = max(max(ring_trim_mv, ring_above_mv), ring_bias_off_mv)
echo "ring_trim_mv = $&ring_trim_mv"
echo "ring_above_mv = $&ring_above_mv"
echo "ring_bias_off_mv = $&ring_bias_off_mv"
echo "ring_mv = $&ring_mv"
.endc
.end
