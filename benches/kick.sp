Zanotch kick bench: ring growth at one channel's codes
* ---------------------------------------------------------------------------
* kick.sp -- small cascode kick at a chosen tail code
* ---------------------------------------------------------------------------
.include $ROOT/spice/zanotch.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/bias_guess.spice
.param cap_code=64 tail_code=16
.param kick_current=0

* channel, codes that replace the search's, and the trim pins' drive
* A code below 0 keeps the search's own. hold_cap and hold_tail give the
* codes found at another corner, kick_tail the tail code kicked, and
* tail_step a step from the trimmed or held tail code. With tie_ohms above 0
* the pins are tied to their levels through that resistance in place of the
* logic gates.
.param channel=40 hold_cap=-1 hold_tail=-1 kick_tail=-1 tail_step=0 tie_ohms=0
.csparam channel_number={channel}
.csparam wanted_hz={5e9 + 5e6*channel}
.csparam image_hz={5e9 + 5e6*channel - 1.7e9}
.csparam hold_cap_code={hold_cap}
.csparam hold_tail_code={hold_tail}
.csparam kick_tail_code={kick_tail}
.csparam tail_step_codes={tail_step}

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

* kick into the cascode node
Ikick    0 xdut.cas pulse(0 {kick_current} 2n 1p 1p 10p 1)

* quiet 50 Ohm source
Vsrc     src 0 dc 0 ac 1
Rsrc     src rf_in 50

Xdut     rf_in rf_out vcc vdd 0 bias_en load_en negr_en
+        c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 zanotch
.if (tie_ohms > 0)
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins ohms={tie_ohms}
.else
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 vdd 0 trim_gates
.endif
Xmixer   rf_out 0 mixer_input

* The csparams are read before the first analysis, while the constants are
* still the current plot.
.control
set image_hz = "$&image_hz"
set channel_number = "$&channel_number"
set hold_cap = "$&hold_cap_code"
set hold_tail = "$&hold_tail_code"
set kick_tail = "$&kick_tail_code"
set tail_step = "$&tail_step_codes"
set wanted_hz = "$&wanted_hz"
.endc

.include $ROOT/benches/trim_search.spice

.control
echo "search_cap_code = $cap_code"
echo "search_tail_code = $tail_code"
if $hold_cap >= 0
  set cap_code = $hold_cap
end
if $hold_tail >= 0
  set tail_code = $hold_tail
end
if $kick_tail >= 0
  set tail_code = $kick_tail
end
let stepped = $tail_code + $tail_step
if stepped > 31
  let stepped = 31
end
set tail_code = "$&stepped"
alterparam cap_code = $cap_code
alterparam tail_code = $tail_code

* rejection at these codes
reset
ac lin 21 $image_low $image_high
let gain = vdb(rf_out) - vdb(rf_in)
meas ac image_worst max gain from=$image_low to=$image_high
set image_db = "$&image_worst"
ac lin 1 $wanted_hz $wanted_hz
let gain = vdb(rf_out) - vdb(rf_in)
let rejection = gain - $image_db
set rejection_db = "$&rejection"
save v(xdut.x) v(xdut.y) v(xdut.cas)
.endc

.include $ROOT/benches/kick_growth.spice

.control
let late_mv = 1000 * $kick_late
echo "channel = $channel_number"
echo "cap_code = $cap_code"
echo "tail_code = $tail_code"
let early_mv = 1000 * $kick_early
echo "kick_early_mv = $&early_mv"
echo "kick_late_mv = $&late_mv"
echo "kick_growth = $kick_growth"
echo "rejection_db = $rejection_db"
.endc
.end
