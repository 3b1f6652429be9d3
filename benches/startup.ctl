* start-up settling for benches/startup.sp
.control
* takes one run's samples a cycle (vectors bias_ua, ota_ua and cm_v, cycles long) after a
* supply ramp of ramp_now seconds, prints the run's figures with the suffix run, and raises
* settle_us to the run's settling time

* SETTLING
* A run whose samples were not all read prints no figures of its own and withholds
* settle_us, because the lets below would fail and leave the previous run's values.
let complete = 0
let complete = (length(bias_ua) eq cycles) * (length(ota_ua) eq cycles) * (length(cm_v) eq cycles)
if complete > 0
  * the end of the last cycle whose sample lies outside 1% of the final one
  let last = cycles - 1
  let late_bias = 0
  let late_ota = 0
  let late_cm = 0
  let cycle = 0
  while cycle < cycles
    if abs(bias_ua[cycle] - bias_ua[last]) > 0.01 * abs(bias_ua[last])
      let late_bias = (cycle + 1) * 1e-6
    end
    if abs(ota_ua[cycle] - ota_ua[last]) > 0.01 * abs(ota_ua[last])
      let late_ota = (cycle + 1) * 1e-6
    end
    if abs(cm_v[cycle] - cm_v[last]) > 0.01 * abs(cm_v[last])
      let late_cm = (cycle + 1) * 1e-6
    end
    let cycle = cycle + 1
  end
  let bias_us = 1e6 * (late_bias - ramp_now)
  let ota_us = 1e6 * (late_ota - ramp_now)
  let cm_us = 1e6 * (late_cm - ramp_now)
  echo "bias_us_$&run = $&bias_us"
  echo "ota_us_$&run = $&ota_us"
  echo "cm_us_$&run = $&cm_us"
  let run_us = max(bias_us, max(ota_us, cm_us))
  if run_us < 0
    let run_us = 0
  end
  let final_bias = bias_ua[last]
  let final_ota = ota_ua[last]
  let final_cm = cm_v[last]
  echo "ramp_$&run = $&ramp_now"
  echo "bias_ua_$&run = $&final_bias"
  echo "ota_ua_$&run = $&final_ota"
  echo "output_cm_$&run = $&final_cm"
  echo "settle_us_$&run = $&run_us"

  * a bias that never started settles nowhere
  if final_ota < 10
    let run_us = 1000
  end
  if run_us > settle_us
    let settle_us = run_us
  end
else
  echo "startup: run $&run has no samples"
  * A vector made before the first analysis lives in the const plot, where unlet from
  * another plot leaves it, so settle_us is removed from both.
  unlet settle_us
  set plot_now = $curplot
  setplot const
  unlet settle_us
  setplot $plot_now
end

* ngspice loads a sourced file as a circuit of its own, and the deck's next run would
* simulate that empty circuit, so the file removes it here.
remcirc
.endc
