* worse-phase margin for benches/cmfb_loop.sp
.control
* takes the crossings fc2 and fc1 and margins margin2 and margin1 that benches/loop.ctl
* wrote for the common-mode loop in p2 and in p1
let pm_p2_deg = margin2
let pm_p1_deg = margin1
let cross_p2_mhz = fc2/1e6
let cross_p1_mhz = fc1/1e6
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_p2_deg = $&pm_p2_deg"

* ngspice's min passes a nan on, so the worse margin is printed only when both are numbers.
let finite = (pm_p1_deg gt -1e30) * (pm_p1_deg lt 1e30) * (pm_p2_deg gt -1e30) * (pm_p2_deg lt 1e30)
if finite > 0
  let pm_deg = min(pm_p1_deg, pm_p2_deg)
  echo "pm_deg = $&pm_deg"
else
  echo "cmfb_loop: no margin for one of the phases"
end
echo "crossover_p1_mhz = $&cross_p1_mhz"
echo "crossover_p2_mhz = $&cross_p2_mhz"
.endc
