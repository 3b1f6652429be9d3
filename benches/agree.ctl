* count readings of benches/agree.sp for benches/model.tcl
.control
* reads the conversions of -0.6 and +0.6 V and the test-mode run at the times in
* at_negative, at_positive and at_count, against the threshold in half, and prints
* runs_done only when every run was done at its reading
* A let that fails leaves its old value, so each reading time is cleared before it is set
* and a run's done flag is set to 0 before it is read.
let complete = 1

* CONVERSIONS
unlet at
let at = at_negative
source $ROOT/benches/counts.ctl
let run_done = 0
let run_done = done_level gt half
let complete = complete * run_done
echo "upper_negative = $&upper"
echo "lower_negative = $&lower"

unlet at
let at = at_positive
source $ROOT/benches/counts.ctl
let run_done = 0
let run_done = done_level gt half
let complete = complete * run_done
echo "upper_positive = $&upper"
echo "lower_positive = $&lower"

* TEST MODE
unlet at
let at = at_count
source $ROOT/benches/counts.ctl
let run_done = 0
let run_done = done_level gt half
let complete = complete * run_done
echo "count = $&upper"

if complete
  echo "runs_done = 3"
else
  echo "a run was not done at its reading"
end
.endc
