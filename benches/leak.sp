* leak: integrator decay per idle cycle after preloaded residues of each sign up to the conversion's swing
.include benches/switches.spice
.option reltol=1e-5
.param preload=0.5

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
vinp_source vinp_source 0 {0.8 + preload / 2}
rinp vinp_source vinp 200
vinn_source vinn_source 0 {0.8 - preload / 2}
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
* reset for cycles 0 to 4, the input bank in cycle 5, then idle; levels move in the gap
* between p2 and the next p1, where every switch they steer is open
xdrive vdd rst inen p1 p1b p2 p2b ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb
+ r2c r2cb r2h r2hb r2l r2lb rsw rswb switch_drive
vrst rst 0 pwl(0 1 5.002u 1 5.003u 0)
vinen inen 0 pwl(0 0 5.002u 0 5.003u 1 6.002u 1 6.003u 0)

.option klu
.control
save v(outp) v(outn) v(sump) v(sumn)
* One input cycle of 0.5, 1.0 and 1.5 V leaves about a third of it at the output, up to the
* 0.5 V that a conversion at the full input reaches.
let preloads = vector(6)
let preloads[0] = 0.5
let preloads[1] = -0.5
let preloads[2] = 1.0
let preloads[3] = -1.0
let preloads[4] = 1.5
let preloads[5] = -1.5

* SUMMING-NODE ERROR
* Every p2 the switched capacitors (Cin, Cr1 and DAC2, 4.75 units against Ci's 6) take
* C v(sum) from Ci. The decay of the residue itself over a few cycles lies below the
* transient's charge accuracy, so the leak comes from the summing-node error against the
* residue at the end of each idle p2, fitted over both signs so that the offset drops out.
let residues = vector(60)
let errors = vector(60)
let count = 0
let run = 0
while run < 6
  * A reset after the sampling file's own circuit has come and gone finds no deck from the
  * third run on, so the input sources are altered in place.
  let vinp_now = 0.8 + preloads[run] / 2
  let vinn_now = 0.8 - preloads[run] / 2
  alter vinp_source = $&vinp_now
  alter vinn_source = $&vinn_now
  tran 10n 16u
  source $ROOT/benches/leak_samples.ctl
  let run = run + 1
end

* LEAK
* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/leak.ctl
.endc
.end
