Zanotch stability bench: trap ring after enable, cascode ring after a kick
* ---------------------------------------------------------------------------
* stability.sp -- ring after enable, bias off and a cascode kick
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
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins
Xmixer   rf_out 0 mixer_input

.include $ROOT/benches/trim_search.spice

.control
set num_threads=1
save v(xdut.x) v(xdut.y) v(xdut.cas)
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

* kick, floorplan route and 0.2 nH
* The pair is on from the operating point, as in the search, so bias and
* trap have settled when the kick arrives at 2 ns. Q2's base route loses its
* damper after each reset, because at 64 GHz the damper puts about 30 Ohm in
* series with 0.2 nH and hides the ring of a base decoupled without Rfeed.
* The 1 ps largest step resolves rings up to 70 GHz and needs no damper.
alterparam bias_final = {vdd_core}
alterparam negr_start = {vdd_core}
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

let ring_trim_mv = 500 * $ring_trim
let ring_above_mv = 500 * $ring_above
let ring_bias_off_mv = 500 * $ring_off
let ring_mv = max(max(ring_trim_mv, ring_above_mv), ring_bias_off_mv)
let kick_floorplan_mv = 1000 * $kick_floorplan
let kick_long_mv = 1000 * kick_long
let ring_kick_mv = max(kick_floorplan_mv, kick_long_mv)
echo "ring_trim_mv = $&ring_trim_mv"
echo "ring_above_mv = $&ring_above_mv"
echo "ring_bias_off_mv = $&ring_bias_off_mv"
echo "ring_mv = $&ring_mv"
echo "note: kick ring $&kick_floorplan_mv mV on the floorplan route, $&kick_long_mv mV on 0.2 nH"
echo "ring_kick_mv = $&ring_kick_mv"
.endc
.end
