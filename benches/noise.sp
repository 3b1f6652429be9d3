* noise: OTA noise at the integrator outputs in the integrating phase, and the sampled noise of one conversion, an estimate
.include benches/switches.spice

* SUPPLY AND REFERENCES
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vrp vrp_src 0 1.2
rrp vrp_src vrefp 10
vrn vrn_src 0 0.4
rrn vrn_src vrefn 10

xbias vdd 0 vrefp vrefn nbias ncas pbias pcas cmref vcm vcmi ota_bias

* INPUT PINS
vpins pins_source 0 0.8 ac 1
rpins pins_source pins 100

* INTEGRATING PHASE NETWORK (p2)
xhold p1 p1b p2 p2b ins insb inx inxb r1c r1cb r1h
+ r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb switch_hold phase=2
xota vdd 0 sump sumn outp outn cmcx nbias ncas pbias pcas ota
xcm vdd 0 outp outn cmc vcm cmref p1 p1b p2 p2b cmfb
vcmc cmc cmcx 0
xint vdd 0 pins pins vrefp vrefn vcm vcmi sump sumn outp outn
+ p1 p1b p2 p2b ins insb inx inxb r1c r1cb r1h
+ r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb integrator
* comparator input and output wiring, estimate
cop outp 0 25f
con outn 0 25f

* DC BIAS OF FLOATING NODES
* as in benches/ota_ac.sp: 1 GH paths that act near DC alone
ldp sump vcmi 1G
ldn sumn vcmi 1G
ecm cmd 0 vol='(v(outp)+v(outn))/2+v(cmref)-v(vcm)'
lcm cmd cmc 1G

* TEMPERATURE, for kT
btemp temperature 0 v = temper
rtemp temperature 0 1k

.control
set num_threads=1
op
let celsius = v(temperature)
noise v(outp,outn) vpins dec 20 10k 10g
setplot noise2
let ota_uv = 1e6 * sqrt(onoise_total^2)
echo "ota_output_uv = $&ota_uv"

* ESTIMATE FOR ONE CONVERSION
* ngspice has no periodic noise analysis, so the sampled noise is estimated. The OTA's
* output noise in p2 is referred to the input by Ci/Cin = 3. Each cycle samples kT/C on
* both sides of Cin and Cr1, in p1 and again in p2, eight events of kT/C in all. A
* conversion averages N = 256 such cycles.
let kt = 1.380649e-23 * (273.15 + op1.celsius)
let cin = 111e-15
let switch_uv = 1e6 * sqrt(8 * kt / cin)
let cycle_uv = sqrt(switch_uv^2 + (3 * ota_uv)^2)
let conversion_uv = cycle_uv / sqrt(256)
echo "switch_input_uv = $&switch_uv"
echo "cycle_input_uv = $&cycle_uv"
echo "conversion_uv = $&conversion_uv"
rusage time
.endc
.end
