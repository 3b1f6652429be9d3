* ota_dc: OTA differential output against a DC differential input, for the model's output clip

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vrefp_source vrefp 0 1.2
vrefn_source vrefn 0 0.4
xbias vdd 0 vrefp vrefn nbias ncas pbias pcas cmref vcm vcmi ota_bias

* OTA
* The switched-capacitor CMFB has no DC path, so a high-gain ideal loop holds the output
* common mode at VCM in its place.
xota vdd 0 inp inn outp outn cmc nbias ncas pbias pcas ota
bcmc cmc 0 v = max(0, min({vdd}, v(cmref) + 200 * ((v(outp) + v(outn)) / 2 - v(vcm))))
* comparator inputs and wiring, estimate
cloadp outp 0 25f
cloadn outn 0 25f

* INPUT
* differential about VCMI, where the summing nodes sit
vdiff difference 0 0
binp inp 0 v = v(vcmi) + v(difference) / 2
binn inn 0 v = v(vcmi) - v(difference) / 2

.control
dc vdiff -5m 5m 10u
let y = v(outn) - v(outp)
let x = v(difference)
source $ROOT/benches/ota_dc.ctl
.endc
.end
