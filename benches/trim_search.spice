* ---------------------------------------------------------------------------
* trim_search.spice -- cap and tail code search at this corner
* ---------------------------------------------------------------------------
* The deck must hold a 1 V AC source into rf_in and the mixer load on
* rf_out. The search ends with cap_code and tail_code set in the circuit and
* in the variables cap_code and tail_code. It trims for the image at the
* variable image_hz (3.50 GHz when unset), judged over image_hz +-10 MHz. A
* deck can include it again after setting image_hz for another channel.

.control
set num_threads=1

if $?image_hz = 0
  set image_hz = 3.5e9
end
let image_low = $image_hz - 10e6
let image_high = $image_hz + 10e6
let sweep_low = $image_hz - 400e6
let sweep_high = $image_hz + 400e6
set image_low = "$&image_low"
set image_high = "$&image_high"
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"

* notch nearest the image at the middle tail code
set tail_code = 16
set low = 0
set high = 127
alterparam tail_code = 16
while $high - $low > 1
  let middle = floor(($low + $high) / 2)
  set middle = "$&middle"
  alterparam cap_code = $middle
  reset
  ac lin 161 $sweep_low $sweep_high
  meas ac notch_hz min_at vdb(rf_out) from=$sweep_low to=$sweep_high
  if notch_hz > $image_hz
    set low = $middle
  else
    set high = $middle
  end
end
set cap_code = $low

* tail code of deepest image gain
set best = 1e9
set code = 0
alterparam cap_code = $cap_code
while $code < 32
  alterparam tail_code = $code
  reset
  ac lin 21 $image_low $image_high
  let image_gain = vdb(rf_out) - vdb(rf_in)
  meas ac image_db max image_gain from=$image_low to=$image_high
  if image_db < $best
    set best = "$&image_db"
    set tail_code = $code
  end
  let next = $code + 1
  set code = "$&next"
end

* cap code again at that tail code
set best = 1e9
let first = $cap_code - 4
let last = $cap_code + 4
if first < 0
  let first = 0
end
if last > 127
  let last = 127
end
set code = "$&first"
set last = "$&last"
alterparam tail_code = $tail_code
while $code <= $last
  alterparam cap_code = $code
  reset
  ac lin 21 $image_low $image_high
  let image_gain = vdb(rf_out) - vdb(rf_in)
  meas ac image_db max image_gain from=$image_low to=$image_high
  if image_db < $best
    set best = "$&image_db"
    set cap_code = $code
  end
  let next = $code + 1
  set code = "$&next"
end

alterparam cap_code = $cap_code
alterparam tail_code = $tail_code
reset
echo "cap_code = $cap_code"
echo "tail_code = $tail_code"
.endc
