Zanotch stability bench: trap ring after enable, cascode ring after a kick
* ---------------------------------------------------------------------------
* stability.sp -- ring after enable, bias off and cascode kicks
* ---------------------------------------------------------------------------
.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bias_guess.spice
.param cap_code=64 tail_code=16
.param bias_final={vdd_core} negr_start={vdd_core} negr_delay=1n
.param kick_current=0

* No rshunt: every case starts biased (design notes, section 1.27), and with
* 1 TOhm from every node the operating point failed at ff_wcs_cold with the
* drawn core extracted (section 1.33).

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

* kick into the cascode node
* The source names the flattened net xdut.cas, which ngspice joins to the
* macro's own cascode node, so the macro needs no test port.
Ikick    0 xdut.cas pulse(0 {kick_current} 2n 1p 1p 10p 1)

* quiet 50 Ohm source
Vsrc     src 0 dc 0 ac 1
Rsrc     src rf_in 50

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
* Logic gates hold the trim pins, since a 1 kOhm drive adds loss to the
* pair's lead mode through the bank switches' gates and can hide its growth.
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 vdd 0 trim_gates
Xmixer   rf_out 0 mixer_input

.include $ROOT/benches/trim_search.spice

.control
set num_threads=1
save v(xdut.x) v(xdut.y) v(xdut.cas) v(rf_in) v(rf_out)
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
set ring_off = "$&ring_off"

* The pair is on from the operating point in every kick, as in the search,
* so bias and trap have settled when the kick arrives at 2 ns.
alterparam bias_final = {vdd_core}
alterparam negr_start = {vdd_core}
set cap_40 = $cap_code
set tail_40 = $tail_code
.endc

* ---------------------------------------------------------------------------
* Small kicks, channel 40 then channel 36
* ---------------------------------------------------------------------------

.include $ROOT/benches/kick_growth.spice

.control
set growth_40_trim = $kick_growth
set late_40_trim = $kick_late

let above = $tail_40 + 1
if above > 31
  let above = 31
end
alterparam tail_code = $&above
.endc

.include $ROOT/benches/kick_growth.spice

.control
set growth_40_above = $kick_growth
set late_40_above = $kick_late
set image_hz = 3.48e9
.endc

.include $ROOT/benches/trim_search.spice

.control
set cap_36 = $cap_code
set tail_36 = $tail_code
.endc

.include $ROOT/benches/kick_growth.spice

.control
set growth_36_trim = $kick_growth
set late_36_trim = $kick_late

let above = $tail_36 + 1
if above > 31
  let above = 31
end
alterparam tail_code = $&above
.endc

.include $ROOT/benches/kick_growth.spice

.control
set growth_36_above = $kick_growth
set late_36_above = $kick_late

* kick, floorplan route and 0.2 nH, at channel 40's codes
* Q2's base route loses its damper after each reset, because at 64 GHz the
* damper puts about 30 Ohm in series with 0.2 nH and hides the ring of a
* base decoupled without Rfeed. The 1 ps largest step resolves rings up to
* 70 GHz and needs no damper.
alterparam cap_code = $cap_40
alterparam tail_code = $tail_40
alterparam kick_current = 2m
reset
alter r.xdut.xr_bias_q2.rd = 1e12
tran 1p 7n 0 1p
meas tran kick_floorplan pp v(xdut.cas) from=6n to=7n
set kick_floorplan = "$&kick_floorplan"

alterparam zanotch bias_q2_length = 200
reset
alter r.xdut.xr_bias_q2.rd = 1e12
tran 1p 7n 0 1p
meas tran kick_long pp v(xdut.cas) from=6n to=7n

* A ring that does not decay after the small kicks counts in ring_mv.
let ring_trim_mv = 500 * $ring_trim
let ring_above_mv = 500 * $ring_above
let ring_bias_off_mv = 500 * $ring_off
let kick_late_mv = 1000 * max(max($late_40_trim, $late_40_above), max($late_36_trim, $late_36_above))
let ring_mv = max(max(ring_trim_mv, ring_above_mv), max(ring_bias_off_mv, kick_late_mv))
let growth = max(max($growth_40_trim, $growth_40_above), max($growth_36_trim, $growth_36_above))
let kick_floorplan_mv = 1000 * $kick_floorplan
let kick_long_mv = 1000 * kick_long
let ring_kick_mv = max(kick_floorplan_mv, kick_long_mv)
echo "ring_trim_mv = $&ring_trim_mv"
echo "ring_above_mv = $&ring_above_mv"
echo "ring_bias_off_mv = $&ring_bias_off_mv"
echo "kick_late_mv = $&kick_late_mv"
echo "ring_mv = $&ring_mv"
echo "cap_code_36 = $cap_36"
echo "tail_code_36 = $tail_36"
echo "growth_40_trim = $growth_40_trim"
echo "growth_40_above = $growth_40_above"
echo "growth_36_trim = $growth_36_trim"
echo "growth_36_above = $growth_36_above"
echo "kick_growth = $&growth"
echo "note: kick ring $&kick_floorplan_mv mV on the floorplan route, $&kick_long_mv mV on 0.2 nH"
echo "ring_kick_mv = $&ring_kick_mv"
.endc
.end
