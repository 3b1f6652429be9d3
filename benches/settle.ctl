* settling and hold drift for benches/settle.sp
.control
* reads y = outn - outp on the clock of the settle deck: DAC1 steps in the p2 that ends at
* the second rising edge after 4.9 us, and the p2 from 6.5 us is held 2 us
let y = v(xdut.outn) - v(xdut.outp)

* SETTLING IN THE REAL P2
* judged from 400 ns after the falling clock edge to the next rising edge, which ends p2
meas tran t_fall when v(clk)=0.9 fall=1
meas tran t_rise when v(clk)=0.9 rise=2
let t_check = t_fall + 400n
meas tran y_start find y at=5.49u
meas tran y_end find y at=$&t_rise
meas tran y_high max y from=$&t_check to=$&t_rise
meas tran y_low min y from=$&t_check to=$&t_rise
let error = abs(y_high - y_end)
if abs(y_low - y_end) > error
  let error = abs(y_low - y_end)
end
let step_mv = 1000 * (y_end - y_start)
let error_pct = 100 * error / abs(y_end - y_start)
echo "step_mv = $&step_mv"
echo "error_pct = $&error_pct"

* HOLD DRIFT
* the p2 from 6.5 us moves no charge and is held for 2 us
meas tran y_hold_start find y at=6.95u
meas tran y_hold_end find y at=8.45u
let hold_drift_pct_per_us = 100 * abs(y_hold_end - y_hold_start) / abs(y_end - y_start) / 1.5
echo "hold_drift_pct_per_us = $&hold_drift_pct_per_us"
.endc
