* charge a cycle for benches/loading.sp
.control
* Each window runs over whole cycles from a quarter cycle after a rising clock edge, where
* no switch moves, so no edge's charge is split between two windows. Step 1 of the
* conversion of +0.7 V runs from 4 to 68 us and that of 0 V from 88 to 152 us, and the
* second conversion is done at 169 us.
let window_start = vector(3)
let window_start[0] = 10.25e-6
let window_start[1] = 94.25e-6
let window_start[2] = 171.25e-6
let window_cycles = vector(3)
let window_cycles[0] = 56
let window_cycles[1] = 56
let window_cycles[2] = 8

* A failed meas keeps the old value of its vector, so each is cleared first with the
* figures of the window before, and a window that misses one prints nothing. A window
* past the end of the run must be refused here, because meas then integrates up to the
* end, or over nothing, without failing.
let run_end = vecmax(time)
let index = 0
foreach window positive zero reset
  let from = window_start[index]
  let to = from + window_cycles[index] * 1e-6
  let cycles = window_cycles[index]
  unlet q_vinp
  unlet q_vinn
  unlet q_vrefp
  unlet q_vrefn
  unlet i_supply
  unlet vinp_fc
  unlet vinn_fc
  unlet vrefp_fc
  unlet vrefn_fc
  unlet idd_ua
  meas tran q_vinp integ i(vinp_source) from=$&from to=$&to
  meas tran q_vinn integ i(vinn_source) from=$&from to=$&to
  meas tran q_vrefp integ i(vrefp_source) from=$&from to=$&to
  meas tran q_vrefn integ i(vrefn_source) from=$&from to=$&to
  meas tran i_supply avg i(vsupply) from=$&from to=$&to

  * charge that each source delivers into the channel, in fC a cycle
  let vinp_fc = -1e15 * q_vinp / cycles
  let vinn_fc = -1e15 * q_vinn / cycles
  let vrefp_fc = -1e15 * q_vrefp / cycles
  let vrefn_fc = -1e15 * q_vrefn / cycles
  let idd_ua = -1e6 * i_supply
  let window_good = 0
  let window_good = (to le run_end) * (abs(vinp_fc) + abs(vinn_fc) + abs(vrefp_fc) + abs(vrefn_fc) + abs(idd_ua) lt 1e9)
  if window_good
    echo "vinp_fc_$window = $&vinp_fc"
    echo "vinn_fc_$window = $&vinn_fc"
    echo "vrefp_fc_$window = $&vrefp_fc"
    echo "vrefn_fc_$window = $&vrefn_fc"
    echo "idd_ua_$window = $&idd_ua"
  end
  let index = index + 1
end
.endc
