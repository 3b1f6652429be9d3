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
* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/transfer.ctl
.endc
.end
