* cicstep integrator charge ratio: input, DAC1 and DAC2 transfers through the drawn array

* SUPPLY AND QUIET LEVELS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
csupply vdd 0 100p
vcm_source vcm 0 0.8
vcmi_source vcmi 0 0.5
vout_p outp 0 0.8
vout_n outn 0 0.8
vrefp_quiet refp_source 0 1.2
rrefp_quiet refp_source refp 20
crefp_quiet refp 0 20p
vrefn_quiet refn_source 0 0.4
rrefn_quiet refn_source refn 20
crefn_quiet refn 0 20p
vinp_quiet inp_source 0 0.8
rinp_quiet inp_source inp 200
vinn_quiet inn_source 0 0.8
rinn_quiet inn_source inn 200

* STEPS
* 1 ns edges at 1 us, through the channel decks' source resistances
vin_stepp in_stepp_source 0 pwl(0 0.8 1u 0.8 1.001u 0.9)
rin_stepp in_stepp_source in_stepp 200
vin_stepn in_stepn_source 0 pwl(0 0.8 1u 0.8 1.001u 0.7)
rin_stepn in_stepn_source in_stepn 200
vr1_stepp r1_stepp_source 0 pwl(0 1.2 1u 1.2 1.001u 1.3)
rr1_stepp r1_stepp_source r1_stepp 20
cr1_stepp r1_stepp 0 20p
vr1_stepn r1_stepn_source 0 pwl(0 0.4 1u 0.4 1.001u 0.3)
rr1_stepn r1_stepn_source r1_stepn 20
cr1_stepn r1_stepn 0 20p
vr2_stepp r2_stepp_source 0 pwl(0 1.2 1u 1.2 1.001u 1.3)
rr2_stepp r2_stepp_source r2_stepp 20
cr2_stepp r2_stepp 0 20p
vr2_stepn r2_stepn_source 0 pwl(0 0.4 1u 0.4 1.001u 0.3)
rr2_stepn r2_stepn_source r2_stepn 20
cr2_stepn r2_stepn 0 20p

* SUMMING NODES
vsum_inp sum_inp 0 0.5
vsum_inn sum_inn 0 0.5
vsum_r1p sum_r1p 0 0.5
vsum_r1n sum_r1n 0 0.5
vsum_r2p sum_r2p 0 0.5
vsum_r2n sum_r2n 0 0.5

* CHARGE METERS
* Each meter integrates its summing source's current on 1 pF at a gain of 100, so that
* 10 fC reads 1 V. The solver then bounds the charge's own error, which a measure over
* the saved current does not. The meters start at 0 V: left to the operating point, the
* summing nodes' leakage would put them at hundreds of volts, far above their resolution.
.ic v(meter_inp)=0 v(meter_inn)=0 v(meter_r1p)=0 v(meter_r1n)=0 v(meter_r2p)=0 v(meter_r2n)=0
fmeter_inp 0 meter_inp vsum_inp 100
cmeter_inp meter_inp 0 1p
rmeter_inp meter_inp 0 1e12
fmeter_inn 0 meter_inn vsum_inn 100
cmeter_inn meter_inn 0 1p
rmeter_inn meter_inn 0 1e12
fmeter_r1p 0 meter_r1p vsum_r1p 100
cmeter_r1p meter_r1p 0 1p
rmeter_r1p meter_r1p 0 1e12
fmeter_r1n 0 meter_r1n vsum_r1n 100
cmeter_r1n meter_r1n 0 1p
rmeter_r1n meter_r1n 0 1e12
fmeter_r2p 0 meter_r2p vsum_r2p 100
cmeter_r2p meter_r2p 0 1p
rmeter_r2p meter_r2p 0 1e12
fmeter_r2n 0 meter_r2n vsum_r2n 100
cmeter_r2n meter_r2n 0 1p
rmeter_r2n meter_r2n 0 1e12

* INTEGRATORS
* Each copy passes one of the steps into summing nodes held at VCMI. Control pins from p1: p1 p1b p2 p2b ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb
* r2l r2lb rsw rswb. p2 is on in all three, and every idle bottom plate is driven: the
* input bank from the quiet input pins, the idle DAC from VCM.
xinput vdd 0 in_stepp in_stepn refp refn vcm vcmi sum_inp sum_inn outp outn
+ 0 vdd vdd 0 vdd 0 0 vdd vdd 0 0 vdd 0 vdd vdd 0 0 vdd 0 vdd 0 vdd integrator
xdac1 vdd 0 inp inn r1_stepp r1_stepn vcm vcmi sum_r1p sum_r1n outp outn
+ 0 vdd vdd 0 vdd 0 0 vdd 0 vdd vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd integrator
xdac2 vdd 0 inp inn r2_stepp r2_stepn vcm vcmi sum_r2p sum_r2n outp outn
+ 0 vdd vdd 0 vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd vdd 0 0 vdd 0 vdd integrator

.option reltol=1e-5 abstol=1e-15
.control
save v(meter_inp) v(meter_inn) v(meter_r1p) v(meter_r1n) v(meter_r2p) v(meter_r2n)
save v(xdac2.xp) v(xdac2.xn) v(xdac2.bup) v(xdac2.bun)
tran 1n 3u
rusage trantime

* CHARGES
meas tran inp_before find v(meter_inp) at=0.9u
meas tran inp_after find v(meter_inp) at=2.9u
meas tran inn_before find v(meter_inn) at=0.9u
meas tran inn_after find v(meter_inn) at=2.9u
meas tran r1p_before find v(meter_r1p) at=0.9u
meas tran r1p_after find v(meter_r1p) at=2.9u
meas tran r1n_before find v(meter_r1n) at=0.9u
meas tran r1n_after find v(meter_r1n) at=2.9u
meas tran r2p_before find v(meter_r2p) at=0.9u
meas tran r2p_after find v(meter_r2p) at=2.9u
meas tran r2n_before find v(meter_r2n) at=0.9u
meas tran r2n_after find v(meter_r2n) at=2.9u
let q_inp = (inp_after - inp_before) * 1e-14
let q_inn = (inn_after - inn_before) * 1e-14
let q_r1p = (r1p_after - r1p_before) * 1e-14
let q_r1n = (r1n_after - r1n_before) * 1e-14
let q_r2p = (r2p_after - r2p_before) * 1e-14
let q_r2n = (r2n_after - r2n_before) * 1e-14
let q_input = q_inp - q_inn
let q_dac1 = q_r1p - q_r1n
let q_dac2 = q_r2p - q_r2n
let cin_ff = abs(q_input) / 0.2 * 1e15
let cr1_ff = abs(q_dac1) / 0.2 * 1e15

* SPLIT NODE
* Cx is what the divider Cu/(Cu + Cs + 2 Csh + Cx) needs, beyond four units, to give the
* split node's differential step. Every unit is taken as half the DAC1 bank, wiring
* included.
meas tran split_p0 find v(xdac2.xp) at=0.9u
meas tran split_p1 find v(xdac2.xp) at=2.9u
meas tran split_n0 find v(xdac2.xn) at=0.9u
meas tran split_n1 find v(xdac2.xn) at=2.9u
meas tran bottom_p0 find v(xdac2.bup) at=0.9u
meas tran bottom_p1 find v(xdac2.bup) at=2.9u
meas tran bottom_n0 find v(xdac2.bun) at=0.9u
meas tran bottom_n1 find v(xdac2.bun) at=2.9u
let split_step = (split_p1 - split_p0) - (split_n1 - split_n0)
let bottom_step = (bottom_p1 - bottom_p0) - (bottom_n1 - bottom_n0)

* FIGURES
* A transfer that moved next to no charge prints no figure, so that the run fails.
if cr1_ff < 1
  echo "the DAC1 transfer moved less than 1 fF"
else
  let error_mv = 600 * (q_input / q_dac1 - 1)
  let k = q_dac2 / q_dac1
  echo "cin_ff = $&cin_ff"
  echo "cr1_ff = $&cr1_ff"
  echo "error_mv = $&error_mv"
  echo "k = $&k"
  if abs(split_step) < 1e-4
    echo "the split node did not move"
  else
    let unit_ff = cr1_ff / 2
    let split_ff = unit_ff * (bottom_step / split_step - 4)
    echo "split_ff = $&split_ff"
  end
end
rusage time
.endc
.end
