* OTA gain and loop figures for benches/ota_ac.sp
.control
* takes the OTA's own gain aota on the current plot's frequencies, and the crossings fc2
* and fc1 and margins margin2 and margin1 that benches/loop.ctl wrote for the integrating
* and the sampling network
let aotadb = db(aota)
let aotamag = mag(aota)
let gain_db = aotadb[0]
echo "gain_db = $&gain_db"

* unity-gain frequency as the gain-bandwidth product, |A| at 1 MHz times 1 MHz, because
* the feedback network feeds the output past the OTA well above the crossover
meas ac amag find aotamag at=1e6
let pm_deg = margin2
let pm_sample_deg = margin1
let ugf_mhz = amag
let crossover_mhz = fc2/1e6
let crossover_sample_mhz = fc1/1e6
let tau_ns = 1e9/(2*pi*fc2)
echo "pm_deg = $&pm_deg"
echo "pm_sample_deg = $&pm_sample_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "crossover_mhz = $&crossover_mhz"
echo "crossover_sample_mhz = $&crossover_sample_mhz"
echo "tau_ns = $&tau_ns"
.endc
