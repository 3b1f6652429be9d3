* step, slew rate, time constant and reference for benches/transfer.sp
.control
* reads y = outp - outn and the reference pins on the timing of the deck
let y = v(outp) - v(outn)

* STEP
* p2 runs from 507 ns to 998 ns of each cycle
meas tran y_before find y at=3.45u
meas tran y_end find y at=3.995u
let step_mv = 1000 * (y_end - y_before)
meas tran cm_p find v(outp) at=3.45u
meas tran cm_n find v(outn) at=3.45u
let output_cm = (cm_p + cm_n) / 2
echo "step_mv = $&step_mv"
echo "output_cm = $&output_cm"

* SLEW RATE
* the steepest part of the transfer after the switching spike, taken as the slew rate;
* a loop that never slews reads its linear slope, which the model treats alike
let slope = abs(deriv(y)) / 1e6
meas tran slew_v_us max slope from=3.51u to=3.7u
echo "slew_v_us = $&slew_v_us"

* TIME CONSTANT
* from 30 and 70 ns into p2, where the loop is linear and the error still well above
* the solver's resolution
meas tran y_early find y at=3.537u
meas tran y_late find y at=3.577u
let error_early = abs(y_early - y_end)
let error_late = abs(y_late - y_end)
if error_late > 0
  let tau_ns = 40 / ln(error_early / error_late)
  echo "tau_ns = $&tau_ns"
else
  echo "the tail fell below the solver's resolution"
end

* REFERENCE AT THE PINS
let vr1_pins = v(vrefp) - v(vrefn)
meas tran vr1_v avg vr1_pins from=3u to=4u
echo "vr1_v = $&vr1_v"
.endc
