* transfer: one full-scale input charge through the integrator in a real p2, for the model's slew rate and time constant
.include benches/switches.spice
.option reltol=1e-5

* SUPPLY AND REFERENCES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
csupply vdd 0 100p
vrefp_source vrefp_source 0 1.2
rrefp vrefp_source vrefp 20
crefp vrefp 0 20p
vrefn_source vrefn_source 0 0.4
rrefn vrefn_source vrefn 20
crefn vrefn 0 20p

* INPUT
* +0.8 V differential sampled in the p1 from 3 us, -0.8 V in the p1 from 4 us
vinp_source vinp_source 0 pwl(0 0.8 2.8u 0.8 2.801u 1.2 3.8u 1.2 3.801u 0.4 4.8u 0.4 4.801u 0.8)
rinp vinp_source vinp 200
vinn_source vinn_source 0 pwl(0 0.8 2.8u 0.8 2.801u 0.4 3.8u 0.4 3.801u 1.2 4.8u 1.2 4.801u 0.8)
rinn vinn_source vinn 200

* CHANNEL ANALOG CORE
xbias vdd 0 vrefp vrefn nbias ncas pbias pcas cmref vcm vcmi ota_bias
xota vdd 0 sump sumn outp outn cmc nbias ncas pbias pcas ota
xcmfb vdd 0 outp outn cmc vcm cmref p1 p1b p2 p2b cmfb
xint vdd 0 vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn p1 p1b p2 p2b
+ ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb integrator
* comparator inputs and wiring, estimate
cloadp outp 0 25f
cloadn outn 0 25f

* OPERATING POINT OF THE COMMON-MODE LOOP
* cmc has no DC path, so the outputs and cmc start where the loop settles (benches/fixture.spice)
.ic v(outp)=0.8 v(outn)=0.8 v(cmc)=0.765

* SWITCH CONTROLS
* reset until the cycle from 3 us, the input bank enabled throughout
xdrive vdd rst inen p1 p1b p2 p2b ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb
+ r2c r2cb r2h r2hb r2l r2lb rsw rswb switch_drive
vrst rst 0 pwl(0 1 2.95u 1 2.951u 0)
vinen inen 0 1

.option klu
.control
save v(outp) v(outn) v(vrefp) v(vrefn)
tran 1n 4.6u 2u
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
rusage time
.endc
.end
