* mismatch: K and the Cin/Cr1 ratio from one integrator's capacitors
.include benches/switches.spice
* The charges are compared to 0.01%, which the default tolerance misses by fifty times.
.option reltol=1e-6

* SUPPLY
vdd vdd 0 {vdd}

* CHARGE STEPS
* One integrator with its switches held in p2 of step 1: the input bank on the pins, DAC1
* on r1h and DAC2 on r2l, top plates on summing nodes held at VCMI. A 100 mV step on VREFP
* at 1 us moves the P side's DAC1 and the N side's DAC2, one on VREFN at 3 us moves the
* P side's DAC2 and the N side's DAC1, and one on both pins at 5 us moves the input banks.
* Every ratio therefore comes from one mismatch draw of one array.
vstep_p vrefp_source 0 pwl(0 1.2 1u 1.2 1.001u 1.3)
rstep_p vrefp_source vrefp 20
vstep_n vrefn_source 0 pwl(0 0.4 3u 0.4 3.001u 0.5)
rstep_n vrefn_source vrefn 20
vpin_p vinp_source 0 pwl(0 0.8 5u 0.8 5.001u 0.9)
rpin_p vinp_source vinp 200
vpin_n vinn_source 0 pwl(0 0.8 5u 0.8 5.001u 0.9)
rpin_n vinn_source vinn 200
vcm vcm 0 0.8
vcmi vcmi 0 0.5
vsum_p sump 0 0.5
vsum_n sumn 0 0.5
vout outp 0 0.8
xint vdd 0 vinp vinn vrefp vrefn vcm vcmi sump sumn outp outp
+ p1 p1b p2 p2b ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb
+ integrator
xp1 p1 p1b held_line on=0
xp2 p2 p2b held_line on=1
xins ins insb held_line on=1
xinx inx inxb held_line on=0
xr1c r1c r1cb held_line on=0
xr1h r1h r1hb held_line on=1
xr1l r1l r1lb held_line on=0
xr2c r2c r2cb held_line on=0
xr2h r2h r2hb held_line on=0
xr2l r2l r2lb held_line on=1
xrsw rsw rswb held_line on=0

.option klu
.control
save i(vsum_p) i(vsum_n)
tran 10n 7u

* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/mismatch.ctl

.endc
.end
