* results of benches/conv_full.sp
.control
* takes the estimate and the residue-corrected estimate of the conversion of +0.45 V
* (from conversion.ctl) and prints the results only when complete holds and both are finite
* +0.45 V sits on a code centre, so the row reads 0 for any analog error under half a step.
let result_mv = 1000 * estimate
let error_mv = abs(result_mv - 450)
let residue_result_mv = 1000 * corrected
let residue_error_mv = abs(residue_result_mv - 450)

* A result that could not be formed leaves this at 0.
let results_good = 0
let results_good = complete * (abs(error_mv) + abs(residue_error_mv) lt 1e6)
if results_good
  echo "result_mv = $&result_mv"
  echo "residue_result_mv = $&residue_result_mv"
  echo "error_mv = $&error_mv"
  echo "residue_error_mv = $&residue_error_mv"
end
.endc
