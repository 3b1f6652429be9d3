* ota_ac: OTA open-loop gain and differential loop gain in the integrating and sampling networks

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
* the multiplexer's common mode, both pins behind 200 ohm
vpins pins_source 0 0.8
rpins pins_source pins 100

* LOOP PROBE
* Series voltage (vi) and shunt current (ii) injection at the OTA gates, differential, for the
* two-run loop-gain extraction below; the gates load the summing node, so a lone voltage probe
* would read high.
.subckt probe a b
vi a b dc 0 ac 0
ii 0 b dc 0 ac 0
.ends

* INTEGRATING PHASE NETWORK (p2)
xqhold qp1 qp1b qp2 qp2b qins qinsb qinx qinxb qr1c qr1cb qr1h
+ qr1hb qr1l qr1lb qr2c qr2cb qr2h qr2hb qr2l qr2lb qrsw qrswb switch_hold phase=2
xota2 vdd 0 gp2 gn2 outp2 outn2 cmcx2 nbias ncas pbias pcas ota
xcm2 vdd 0 outp2 outn2 cmc2 vcm cmref qp1 qp1b qp2 qp2b cmfb
vcmc2 cmc2 cmcx2 0
xprp2 sump2 gp2 probe
xprn2 sumn2 gn2 probe
xqint vdd 0 pins pins vrefp vrefn vcm vcmi sump2 sumn2 outp2 outn2
+ qp1 qp1b qp2 qp2b qins qinsb qinx qinxb qr1c qr1cb qr1h
+ qr1hb qr1l qr1lb qr2c qr2cb qr2h qr2hb qr2l qr2lb qrsw qrswb integrator

* SAMPLING PHASE NETWORK (p1)
xrhold rp1 rp1b rp2 rp2b rins rinsb rinx rinxb rr1c rr1cb rr1h
+ rr1hb rr1l rr1lb rr2c rr2cb rr2h rr2hb rr2l rr2lb rrsw rrswb switch_hold phase=1
xota1 vdd1 0 gp1 gn1 outp1 outn1 cmcx1 nbias ncas pbias pcas ota
vmeas1 vdd vdd1 0
xcm1 vdd 0 outp1 outn1 cmc1 vcm cmref rp1 rp1b rp2 rp2b cmfb
vcmc1 cmc1 cmcx1 0
xprp1 sump1 gp1 probe
xprn1 sumn1 gn1 probe
xrint vdd 0 pins pins vrefp vrefn vcm vcmi sump1 sumn1 outp1 outn1
+ rp1 rp1b rp2 rp2b rins rinsb rinx rinxb rr1c rr1cb rr1h
+ rr1hb rr1l rr1lb rr2c rr2cb rr2h rr2hb rr2l rr2lb rrsw rrswb integrator

* OUTPUT LOADS
* comparator input and output wiring, estimate
cop2 outp2 0 25f
con2 outn2 0 25f
cop1 outp1 0 25f
con1 outn1 0 25f

* DC BIAS OF FLOATING NODES
* The summing nodes and cmc carry only capacitors, so each reaches its switched-capacitor
* steady state (VCMI, and cmref plus the output common-mode error) through a 1 GH inductor.
* These paths act near DC alone: 1 GH against at least 0.2 pF resonates below 12 Hz,
* so the level source behind cmc is no part of the loop that is measured.
ldp2 sump2 vcmi 1G
ldn2 sumn2 vcmi 1G
ldp1 sump1 vcmi 1G
ldn1 sumn1 vcmi 1G
ecm2 cmd2 0 vol='(v(outp2)+v(outn2))/2+v(cmref)-v(vcm)'
lcm2 cmd2 cmc2 1G
ecm1 cmd1 0 vol='(v(outp1)+v(outn1))/2+v(cmref)-v(vcm)'
lcm1 cmd1 cmc1 1G

.control
set num_threads=1
op
let idd = (-i(vsup)-i(vmeas1))*1e6
let vocm2 = (v(outp2)+v(outn2))/2
let vfold = v(xota2.foldp)
let vtail = v(xota2.tail)
let vload = v(xota2.loadp)
let vcmc = v(cmc2)
echo "idd_ua = $&idd"
echo "vocm = $&vocm2"
echo "vfold = $&vfold"
echo "vtail = $&vtail"
echo "vload = $&vload"
echo "vcmc = $&vcmc"
let v_pb = v(pbias)
let v_nb = v(nbias)
let v_nc = v(ncas)
let v_pc = v(pcas)
echo "pbias = $&v_pb"
echo "nbias = $&v_nb"
echo "ncas = $&v_nc"
echo "pcas = $&v_pc"

* run 1: differential voltage injection
alter @v.xprp2.vi[acmag] = 0.5
alter @v.xprn2.vi[acmag] = 0.5
alter @v.xprn2.vi[acphase] = 180
alter @v.xprp1.vi[acmag] = 0.5
alter @v.xprn1.vi[acmag] = 0.5
alter @v.xprn1.vi[acphase] = 180
ac dec 20 1m 10g
* run 2: differential current injection
alter @v.xprp2.vi[acmag] = 0
alter @v.xprn2.vi[acmag] = 0
alter @v.xprp1.vi[acmag] = 0
alter @v.xprn1.vi[acmag] = 0
alter @i.xprp2.ii[acmag] = 1
alter @i.xprn2.ii[acmag] = 1
alter @i.xprn2.ii[acphase] = 180
alter @i.xprp1.ii[acmag] = 1
alter @i.xprn1.ii[acmag] = 1
alter @i.xprn1.ii[acphase] = 180
ac dec 20 1m 10g

* loop gain from the two runs, half circuit
let vb1 = (ac1.v(gp2)-ac1.v(gn2))/2
let aota = (ac1.v(outp2)-ac1.v(outn2))/(2*vb1)

* integrating network
let vb = vb1
let va = (ac1.v(sump2)-ac1.v(sumn2))/2
let ib = (ac1.i(v.xprp2.vi)-ac1.i(v.xprn2.vi))/2
let va_shunt = (v(sump2)-v(sumn2))/2
set net = 2
set crossing = 1
* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/loop.ctl

* sampling network
let vb = (ac1.v(gp1)-ac1.v(gn1))/2
let va = (ac1.v(sump1)-ac1.v(sumn1))/2
let ib = (ac1.i(v.xprp1.vi)-ac1.i(v.xprn1.vi))/2
let va_shunt = (v(sump1)-v(sumn1))/2
set net = 1
source $ROOT/benches/loop.ctl

* OTA gain, gain-bandwidth and the figures of both loops
source $ROOT/benches/ota_ac.ctl

* LOOP GAIN CURVES, for the datasheet's plot
wrdata loop_gain.txt loop2db loop2ph loop1db loop1ph
.endc
.end
