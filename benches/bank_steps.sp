Zanotch bank steps bench: capacitance at y over every cap code, bank alone
* ---------------------------------------------------------------------------
* bank_steps.sp -- notch_capbank code steps at 3.5 GHz
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice
.param cap_code=0 tail_code=0

* supplies and enable
Vdd      vdd 0 {vdd_core}
Vbias    bias_drive 0 {vdd_core}
Rbias    bias_drive bias_en 1k

* trap nodes
* y is driven at the pair's gate-source voltage, so the bank sees its own
* bias. cas and x are held at AC ground, which counts their coupling to y.
Vy       y 0 dc 0.55 ac 1
Vx       x 0 0.55
Vcas     cas 0 0.8

Xdut     cas x y c6 c5 c4 c3 c2 c1 c0 bias_en vdd 0 notch_capbank
Xtrim    c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 0 trim_pins

.control
set num_threads=1

* capacitance at y per code
set code = 0
set step_min = 1
while $code < 128
  alterparam cap_code = $code
  reset
  ac lin 1 3.5e9 3.5e9
  let cap = -imag(i(Vy))/(2*pi*real(frequency))
  if $code = 0
    set cap_low = "$&cap"
  else
    let step = cap - $cap_last
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set cap_last = "$&cap"
  destroy all
  let next = $code + 1
  set code = "$&next"
end

* smallest step against the mean step
let step_mean = ($cap_last - $cap_low)/127
let step_ratio_min = $step_min/step_mean
let lsb_ff = 1e15*step_mean
let cap_low_ff = 1e15*$cap_low
let cap_high_ff = 1e15*$cap_last
echo "cap_low_ff = $&cap_low_ff"
echo "cap_high_ff = $&cap_high_ff"
echo "lsb_ff = $&lsb_ff"
echo "step_ratio_min = $&step_ratio_min"
.endc
.end
