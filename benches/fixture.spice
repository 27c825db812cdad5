* ---------------------------------------------------------------------------
* fixture.spice -- mixer load and trim pin drive
* ---------------------------------------------------------------------------

* mixer input
.subckt mixer_input in vss
Rin  in vss 1k
Cin  in vss 200f
.ends mixer_input

* trim pins
* Each pin is driven from the 1.2 V rail through ohms, 1 kOhm unless the
* instance sets it. The codes are the global parameters cap_code and
* tail_code, so alterparam and reset retrim.
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

.subckt trim_pins c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 vss ohms=1k
Vc6  c6s vss {vdd_core*bit(cap_code, 64)}
Vc5  c5s vss {vdd_core*bit(cap_code, 32)}
Vc4  c4s vss {vdd_core*bit(cap_code, 16)}
Vc3  c3s vss {vdd_core*bit(cap_code, 8)}
Vc2  c2s vss {vdd_core*bit(cap_code, 4)}
Vc1  c1s vss {vdd_core*bit(cap_code, 2)}
Vc0  c0s vss {vdd_core*bit(cap_code, 1)}
Vt4  t4s vss {vdd_core*bit(tail_code, 16)}
Vt3  t3s vss {vdd_core*bit(tail_code, 8)}
Vt2  t2s vss {vdd_core*bit(tail_code, 4)}
Vt1  t1s vss {vdd_core*bit(tail_code, 2)}
Vt0  t0s vss {vdd_core*bit(tail_code, 1)}
Rc6  c6s c6 {ohms}
Rc5  c5s c5 {ohms}
Rc4  c4s c4 {ohms}
Rc3  c3s c3 {ohms}
Rc2  c2s c2 {ohms}
Rc1  c1s c1 {ohms}
Rc0  c0s c0 {ohms}
Rt4  t4s t4 {ohms}
Rt3  t3s t3 {ohms}
Rt2  t2s t2 {ohms}
Rt1  t1s t1 {ohms}
Rt0  t0s t0 {ohms}
.ends trim_pins

* trim pins driven by logic
* Each pin is the output of a kit inverter on the 1.2 V rail with 30 fF of
* route, as the register that holds the code drives it on the chip.
.subckt trim_gates c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 vdd vss
Vc6  c6n vss {vdd_core*(1 - bit(cap_code, 64))}
Vc5  c5n vss {vdd_core*(1 - bit(cap_code, 32))}
Vc4  c4n vss {vdd_core*(1 - bit(cap_code, 16))}
Vc3  c3n vss {vdd_core*(1 - bit(cap_code, 8))}
Vc2  c2n vss {vdd_core*(1 - bit(cap_code, 4))}
Vc1  c1n vss {vdd_core*(1 - bit(cap_code, 2))}
Vc0  c0n vss {vdd_core*(1 - bit(cap_code, 1))}
Vt4  t4n vss {vdd_core*(1 - bit(tail_code, 16))}
Vt3  t3n vss {vdd_core*(1 - bit(tail_code, 8))}
Vt2  t2n vss {vdd_core*(1 - bit(tail_code, 4))}
Vt1  t1n vss {vdd_core*(1 - bit(tail_code, 2))}
Vt0  t0n vss {vdd_core*(1 - bit(tail_code, 1))}
Xc6  c6 c6n vdd vss sg13g2_inv_1
Xc5  c5 c5n vdd vss sg13g2_inv_1
Xc4  c4 c4n vdd vss sg13g2_inv_1
Xc3  c3 c3n vdd vss sg13g2_inv_1
Xc2  c2 c2n vdd vss sg13g2_inv_1
Xc1  c1 c1n vdd vss sg13g2_inv_1
Xc0  c0 c0n vdd vss sg13g2_inv_1
Xt4  t4 t4n vdd vss sg13g2_inv_1
Xt3  t3 t3n vdd vss sg13g2_inv_1
Xt2  t2 t2n vdd vss sg13g2_inv_1
Xt1  t1 t1n vdd vss sg13g2_inv_1
Xt0  t0 t0n vdd vss sg13g2_inv_1
Cc6  c6 vss 30f
Cc5  c5 vss 30f
Cc4  c4 vss 30f
Cc3  c3 vss 30f
Cc2  c2 vss 30f
Cc1  c1 vss 30f
Cc0  c0 vss 30f
Ct4  t4 vss 30f
Ct3  t3 vss 30f
Ct2  t2 vss 30f
Ct1  t1 vss 30f
Ct0  t0 vss 30f
.ends trim_gates
