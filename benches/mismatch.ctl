* charge ratios for benches/mismatch.sp
.control
* integrates the summing-node source currents i(vsum_p) and i(vsum_n) over the windows of
* the VREFP, VREFN and pin steps of the deck

* RATIOS
meas tran q_vrefp_p integ i(vsum_p) from=0.9u to=2.9u
meas tran q_vrefp_n integ i(vsum_n) from=0.9u to=2.9u
meas tran q_vrefn_p integ i(vsum_p) from=2.9u to=4.9u
meas tran q_vrefn_n integ i(vsum_n) from=2.9u to=4.9u
meas tran q_pins_p integ i(vsum_p) from=4.9u to=6.9u
meas tran q_pins_n integ i(vsum_n) from=4.9u to=6.9u
let q_dac1 = q_vrefp_p + q_vrefn_n
let q_dac2 = q_vrefn_p + q_vrefp_n
let q_input = q_pins_p + q_pins_n
let k = q_dac2 / q_dac1
let k_error_pct = 100 * (k / 0.125 - 1)
let gain_error_pct = 100 * (q_input / q_dac1 - 1)
echo "k = $&k"
echo "k_error_pct = $&k_error_pct"
echo "gain_error_pct = $&gain_error_pct"
.endc
