* results of benches/supply_step.sp
.control
* takes the estimates and residue-corrected estimates of the conversion before the supply
* step and the one across it (estimate_0, estimate_1, corrected_0 and corrected_1, from
* conversion.ctl) and prints the shifts only when complete holds and both are finite
let shift_mv = 1000 * abs(estimate_1 - estimate_0)
let residue_shift_mv = 1000 * abs(corrected_1 - corrected_0)

* A shift that could not be formed leaves this at 0.
let results_good = 0
let results_good = complete * (shift_mv + residue_shift_mv lt 1e6)
if results_good
  echo "shift_mv = $&shift_mv"
  echo "residue_shift_mv = $&residue_shift_mv"
end
.endc
