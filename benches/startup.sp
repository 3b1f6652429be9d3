* startup: bias, OTA, CMFB and integrator of the channel with their phases running, from a supply ramp
.include benches/switches.spice
.param ramp=100u

* SUPPLY AND REFERENCES
* The references and the multiplexer's common mode come up with the supply.
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 0.5
csupply vdd 0 100p
vrefp_source vrefp_source 0 pwl(0 0 {ramp} 1.2)
rrefp vrefp_source vrefp 20
crefp vrefp 0 20p
vrefn_source vrefn_source 0 pwl(0 0 {ramp} 0.4)
rrefn vrefn_source vrefn 20
crefn vrefn 0 20p
vinp_source vinp_source 0 pwl(0 0 {ramp} 0.8)
rinp vinp_source vinp 200
vinn_source vinn_source 0 pwl(0 0 {ramp} 0.8)
rinn vinn_source vinn 200

* CHANNEL ANALOG CORE
vbias_meas vdd vdd_bias 0
vota_meas vdd vdd_ota 0
xbias vdd_bias 0 vrefp vrefn nbias ncas pbias pcas cmref vcm vcmi ota_bias
xota vdd_ota 0 sump sumn outp outn cmc nbias ncas pbias pcas ota
xcmfb vdd 0 outp outn cmc vcm cmref p1 p1b p2 p2b cmfb
xint vdd 0 vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn p1 p1b p2 p2b
+ ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb integrator
* comparator inputs and wiring, estimate
cloadp outp 0 25f
cloadn outn 0 25f

* SWITCH CONTROLS
* The sequencer holds the channel in reset through power-on reset and idle.
xdrive vdd rst inen p1 p1b p2 p2b ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb
+ r2c r2cb r2h r2hb r2l r2lb rsw rswb switch_drive
vrst rst 0 1
vinen inen 0 0

.option klu
.control
save v(outp) v(outn) i(vbias_meas) i(vota_meas)
compose ramps values 100e-6 1e-6
let settle_us = 0
let run = 0
while run < 2
  let ramp_now = ramps[run]
  if run > 0
    alterparam ramp = $&ramp_now
    reset
  end
  let stop = ramp_now + 40e-6
  tran 10n $&stop

  * SAMPLES
  * one sample a cycle, late in p1, so that switching spikes stay out
  let cycles = floor(stop / 1e-6) - 1
  let bias_ua = vector(cycles)
  let ota_ua = vector(cycles)
  let cm_v = vector(cycles)
  let cycle = 0
  while cycle < cycles
    let at = cycle * 1e-6 + 450e-9
    meas tran sample_bias find i(vbias_meas) at=$&at
    meas tran sample_ota find i(vota_meas) at=$&at
    meas tran sample_outp find v(outp) at=$&at
    meas tran sample_outn find v(outn) at=$&at
    let bias_ua[cycle] = 1e6 * sample_bias
    let ota_ua[cycle] = 1e6 * sample_ota
    let cm_v[cycle] = (sample_outp + sample_outn) / 2
    let cycle = cycle + 1
  end

  * SETTLING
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
  let run = run + 1
end
echo "settle_us = $&settle_us"
rusage time
.endc
.end
