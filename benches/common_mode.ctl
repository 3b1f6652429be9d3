* results of benches/common_mode.spice
.control
* takes the estimates and residue-corrected estimates of the conversions of 0, +0.7 and
* -0.7 V (estimate_0 to estimate_2 and corrected_0 to corrected_2, from conversion.ctl)
* and prints the results only when complete holds and every one is finite

* ERROR AFTER THE ZERO-INPUT CONVERSION
let zero_mv = 1000 * estimate_0
let positive_mv = 1000 * (estimate_1 - estimate_0)
let negative_mv = 1000 * (estimate_2 - estimate_0)
* The code errors are rounded to 1 uV, because an exact code leaves 1e-13 mV of
* floating-point remainder.
let positive_error_mv = 1e-6 * floor(1e6 * (positive_mv - 700) + 0.5)
let negative_error_mv = 1e-6 * floor(1e6 * (negative_mv + 700) + 0.5)
let error_mv = abs(positive_error_mv)
if abs(negative_error_mv) > error_mv
  let error_mv = abs(negative_error_mv)
end

* RESIDUE-CORRECTED RESULTS
* +0.7 and -0.7 V sit on code centres, as the conv_short inputs do, so the residue shows
* what the code hides.
let residue_zero_mv = 1000 * corrected_0
let residue_positive_mv = 1000 * (corrected_1 - corrected_0)
let residue_negative_mv = 1000 * (corrected_2 - corrected_0)
let residue_positive_error_mv = residue_positive_mv - 700
let residue_negative_error_mv = residue_negative_mv + 700
let residue_error_mv = abs(residue_positive_error_mv)
if abs(residue_negative_error_mv) > residue_error_mv
  let residue_error_mv = abs(residue_negative_error_mv)
end

* BOTTOM PLATES AT THE END OF P1
* The larger of the two pins' mean differences from their bottom plates over the last
* 200 ns before clk falls, in cycle 33 of step 1 of the conversions of +0.7 and -0.7 V,
* shows whether the input gates have settled the sample. The mean is taken because the
* trapezoidal rule rings on these nodes, which are far faster than the step cap, and
* changes the difference's sign at every time point.
let lag_p = v(vinp) - v(xdut.xint.binp)
let lag_n = v(vinn) - v(xdut.xint.binn)
unlet mean_p
unlet mean_n
meas tran mean_p avg lag_p from=120.299u to=120.499u
meas tran mean_n avg lag_n from=120.299u to=120.499u
let sampling_positive_uv = 1e6 * max(abs(mean_p), abs(mean_n))
unlet mean_p
unlet mean_n
meas tran mean_p avg lag_p from=204.299u to=204.499u
meas tran mean_n avg lag_n from=204.299u to=204.499u
let sampling_negative_uv = 1e6 * max(abs(mean_p), abs(mean_n))

* A result that could not be formed leaves this at 0.
let results_good = 0
let results_good = complete * (abs(zero_mv) + abs(positive_mv) + abs(negative_mv) + abs(residue_zero_mv) + abs(residue_positive_mv) + abs(residue_negative_mv) lt 1e6) * (sampling_positive_uv + sampling_negative_uv lt 1e9)
if results_good
  echo "zero_mv = $&zero_mv"
  echo "positive_mv = $&positive_mv"
  echo "negative_mv = $&negative_mv"
  echo "positive_error_mv = $&positive_error_mv"
  echo "negative_error_mv = $&negative_error_mv"
  echo "residue_zero_mv = $&residue_zero_mv"
  echo "residue_positive_mv = $&residue_positive_mv"
  echo "residue_negative_mv = $&residue_negative_mv"
  echo "residue_positive_error_mv = $&residue_positive_error_mv"
  echo "residue_negative_error_mv = $&residue_negative_error_mv"
  echo "residue_error_mv = $&residue_error_mv"
  echo "error_mv = $&error_mv"
  echo "sampling_positive_uv = $&sampling_positive_uv"
  echo "sampling_negative_uv = $&sampling_negative_uv"
else
  echo "a conversion did not complete, so no result is printed"
end
.endc
