* comparator offset search for benches/comparator_offset.sp
.control
* reads d against half the supply, and the input cinp - cinn, on the ramp and clock of the
* deck (30 rising edges 1 us apart from 2 us)

* COMPARATOR DECISIONS
* d is read 400 ns after each rising clock edge. The offset is the input midway between
* the last low and the first high decision, each taken at its clock edge.
let half = v(vdd)[0] / 2
let step = 0
let first_high = -1
let flips = 0
let previous = 0
let previous_input = 0
let reads = 0
while step < 30
  let edge = 2e-6 + step * 1e-6
  let at = edge + 400e-9
  * A failed meas keeps the old value of its vector, so each step clears its readings and
  * counts them, and a step short of readings withholds the offset.
  unlet level
  unlet input_p
  unlet input_n
  meas tran level find v(d) at=$&at
  meas tran input_p find v(cinp) at=$&edge
  meas tran input_n find v(cinn) at=$&edge
  let input = input_p - input_n
  let decision = level gt half
  let reads = reads + (level gt half) + (level le half) + (input_p gt input_n) + (input_p le input_n)
  if step > 0
    if decision ne previous
      let flips = flips + 1
    end
  end
  if first_high < 0
    if decision
      let first_high = step
      let comparator_offset_mv = 1000 * (previous_input + input) / 2
    end
  end
  let previous = decision
  let previous_input = input
  let step = step + 1
end
echo "decision_flips = $&flips"
if reads ne 60
  echo "the comparator offset search read $&reads of its 60 values"
else
  if first_high > 0
    echo "comparator_offset_mv = $&comparator_offset_mv"
  else
    echo "the comparator offset lies outside the ramp of -45 to +45 mV"
  end
end
.endc
