Zanotch core bench: current gain of the amplifier core at 5.2 GHz, core alone
* ---------------------------------------------------------------------------
* core_gain.sp -- lna_core current gain and cascode loss
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice

* supplies
* Q2's base sits 0.15 V under vcc behind about the bias cell's own output
* resistance, so Cq2 alone grounds it at RF.
Vcc      vcc 0 {vdd}
Vq2      q2_drive 0 {vdd - 0.15}
Rq2      q2_drive bias_q2 250

* Q1 at the power budget's 6 mA
* The emitter current is forced and the emitter bypassed, so every corner
* runs at the same current and the figure follows the devices and the wiring.
Vq1      q1_drive 0 1.0
Rq1      q1_drive bias_q1 5k
Iemit    emit 0 6m
Cemit    emit 0 1

* input current into the DC block, collector at AC ground through an ammeter
Iin      0 in dc 0 ac 1
Rin      in 0 1meg
Vcol     vcc col 0
Xmixer   out 0 mixer_input

Xdut     in emit cas col out bias_q1 bias_q2 0 lna_core

.control
set num_threads=1
op
let vce_q1 = v(cas) - v(emit)
let vce_q2 = v(col) - v(cas)
echo "vce_q1_v = $&vce_q1"
echo "vce_q2_v = $&vce_q2"

ac lin 3 3.5e9 5.2e9
let gain = mag(i(Vcol))
let current_gain = gain[2]
let current_gain_image = gain[0]
let ft_eff_ghz = current_gain * 5.2
echo "current_gain = $&current_gain"
echo "current_gain_image = $&current_gain_image"
echo "ft_eff_ghz = $&ft_eff_ghz"
.endc
.end
