Zanotch pair settling bench: pair current after negr_en, pair alone
* ---------------------------------------------------------------------------
* pair_settling.sp -- negr_pair current step from negr_en
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice
.param cap_code=0 tail_code=31

* supplies
Vdd      vdd 0 {vdd_core}

* reference current
* The bias cell's sink is a current source at its operating point at this
* corner (the corner parameter iref), since the bias cell is not in this
* bench.
Iref     iref_pair 0 {iref}

* enable
Vnegr    negr_drive 0 pulse(0 {vdd_core} 20n 1n 1n 1 2)
Rnegr    negr_drive negr_en 1k

* trap load
* The coil's series resistance ties x to y as the coil does at DC. The coil
* itself is left out, because without the cascode node's damping the pair
* would make it oscillate. C_a and C_b load x and y as in the macro.
Rtie     x y 3.3
Cx       x 0 4p
Cy       y 0 4p

Xdut     x y iref_pair t4 t3 t2 t1 t0 negr_en vdd 0 negr_pair
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins

.control
set num_threads=1
save i(Vdd) v(negr_en)
tran 0.1n 400n 0 0.2n

* pair current
* The reference and its mirrors draw the same current before and after
* negr_en, so the current drawn before the edge is taken off.
meas tran enable_high max v(negr_en)
let half = enable_high/2
meas tran enable_at when v(negr_en)=$&half rise=1
meas tran reference find i(Vdd) at=19n
let pair = reference - i(Vdd)
meas tran pair_final avg pair from=350n to=400n

* 1 % settling
let error = abs(pair/pair_final - 1)
meas tran settled_at when error=0.01 cross=last
let settle_ns = 1e9 * (settled_at - enable_at)
let pair_ma = 1e3 * pair_final
echo "pair_ma = $&pair_ma"
echo "settle_ns = $&settle_ns"
.endc
.end
