* results of benches/conv_short.sp
.control
* takes the estimates and residue-corrected estimates of the conversions of 0, +0.6 and
* -0.6 V (estimate_0 to estimate_2 and corrected_0 to corrected_2, from conversion.ctl)
* and prints the results only when complete holds and every one is finite, then the
* test-mode count (count, from counts.ctl) only when count_done holds

* ERROR AFTER THE ZERO-INPUT CONVERSION
let zero_mv = 1000 * estimate_0
let positive_mv = 1000 * (estimate_1 - estimate_0)
let negative_mv = 1000 * (estimate_2 - estimate_0)
let error_positive = abs(positive_mv - 600)
let error_negative = abs(negative_mv + 600)
let error_mv = error_positive
if error_negative > error_mv
  let error_mv = error_negative
end

* RESIDUE-CORRECTED RESULTS
* The codes sit on code centres, so the row reads 0 for any analog error under half a step.
* The residue left in the integrator shows what the code hides.
let residue_zero_mv = 1000 * corrected_0
let residue_positive_mv = 1000 * (corrected_1 - corrected_0)
let residue_negative_mv = 1000 * (corrected_2 - corrected_0)
let residue_error_mv = abs(residue_positive_mv - 600)
if abs(residue_negative_mv + 600) > residue_error_mv
  let residue_error_mv = abs(residue_negative_mv + 600)
end

* A result that could not be formed leaves this at 0.
let results_good = 0
let results_good = complete * (abs(error_positive) + abs(error_negative) + abs(residue_zero_mv) + abs(residue_positive_mv) + abs(residue_negative_mv) + abs(zero_mv) lt 1e6)
if results_good
  echo "zero_mv = $&zero_mv"
  echo "positive_mv = $&positive_mv"
  echo "negative_mv = $&negative_mv"
  echo "residue_zero_mv = $&residue_zero_mv"
  echo "residue_positive_mv = $&residue_positive_mv"
  echo "residue_negative_mv = $&residue_negative_mv"
  echo "residue_error_mv = $&residue_error_mv"
  echo "error_mv = $&error_mv"
end

* TEST-MODE COUNT
if count_done
  echo "count = $&count"
else
  echo "the test-mode run was not done at its reading"
end
.endc
