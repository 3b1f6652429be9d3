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

  * SAMPLES AND SETTLING
  source $ROOT/benches/startup_samples.ctl
  source $ROOT/benches/startup.ctl
  let run = run + 1
end
echo "settle_us = $&settle_us"
rusage time
.endc
.end
