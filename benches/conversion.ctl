* conversion estimate for the channel benches
.control
* takes one reading's upper, lower and done_level (counts.ctl) and residue (residue.ctl),
* the conversion's cycle count N in cycles and the threshold in half, and writes the
* estimate and the residue-corrected estimate in volts
* A let that fails leaves its old value, so both are cleared first. A reading that is not
* done, or that leaves either estimate missing or not finite, clears complete, and the
* callers print no result without it.
unlet estimate
unlet corrected

* Vin = (Qupper + K Qlower) Vr1 / N at the nominal K = 0.125
let estimate = (upper + 0.125 * lower) * 0.8 / cycles
let corrected = ((upper + 0.125 * lower) * 0.8 + residue) / cycles

* COMPLETENESS
let reading_done = 0
let reading_done = done_level gt half
let reading_finite = 0
let reading_finite = (abs(estimate) lt 1000) * (abs(corrected) lt 1000)
if reading_done eq 0
  echo "a conversion was not done at its reading"
end
if reading_finite eq 0
  echo "a conversion gave no finite estimate"
end
let complete = complete * reading_done * reading_finite
.endc
