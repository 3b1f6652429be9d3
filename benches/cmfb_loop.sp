* cmfb_loop: common-mode loop gain with the switches held in each phase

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
* Series voltage (vi) and shunt current (ii) injection at the cmc gates for the two-run
* loop-gain extraction below; the sink gates load cmc, so a lone voltage probe would read high.
.subckt probe a b
vi a b dc 0 ac 0
ii 0 b dc 0 ac 0
.ends

* INTEGRATING PHASE NETWORK (p2)
xqhold qp1 qp1b qp2 qp2b qins qinsb qinx qinxb qr1c qr1cb qr1h
+ qr1hb qr1l qr1lb qr2c qr2cb qr2h qr2hb qr2l qr2lb qrsw qrswb switch_hold phase=2
xota2 vdd 0 sump2 sumn2 outp2 outn2 cmcx2 nbias ncas pbias pcas ota
xcm2 vdd 0 outp2 outn2 cmc2 vcm cmref qp1 qp1b qp2 qp2b cmfb
xprc2 cmc2 cmcx2 probe
xqint vdd 0 pins pins vrefp vrefn vcm vcmi sump2 sumn2 outp2 outn2
+ qp1 qp1b qp2 qp2b qins qinsb qinx qinxb qr1c qr1cb qr1h
+ qr1hb qr1l qr1lb qr2c qr2cb qr2h qr2hb qr2l qr2lb qrsw qrswb integrator

* SAMPLING PHASE NETWORK (p1)
xrhold rp1 rp1b rp2 rp2b rins rinsb rinx rinxb rr1c rr1cb rr1h
+ rr1hb rr1l rr1lb rr2c rr2cb rr2h rr2hb rr2l rr2lb rrsw rrswb switch_hold phase=1
xota1 vdd1 0 sump1 sumn1 outp1 outn1 cmcx1 nbias ncas pbias pcas ota
vmeas1 vdd vdd1 0
xcm1 vdd 0 outp1 outn1 cmc1 vcm cmref rp1 rp1b rp2 rp2b cmfb
xprc1 cmc1 cmcx1 probe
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
let vocm2 = (v(outp2)+v(outn2))/2
let vocm1 = (v(outp1)+v(outn1))/2
echo "vocm_p2 = $&vocm2"
echo "vocm_p1 = $&vocm1"

* run 1: voltage injection
alter @v.xprc2.vi[acmag] = 1
alter @v.xprc1.vi[acmag] = 1
ac dec 20 1m 10g
* run 2: current injection
alter @v.xprc2.vi[acmag] = 0
alter @v.xprc1.vi[acmag] = 0
alter @i.xprc2.ii[acmag] = 1
alter @i.xprc1.ii[acmag] = 1
ac dec 20 1m 10g

* the last 0 dB crossing of each phase's loop
set crossing = last
let vb = ac1.v(cmcx2)
let va = ac1.v(cmc2)
let ib = ac1.i(v.xprc2.vi)
let va_shunt = v(cmc2)
set net = 2
* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/loop.ctl
let vb = ac1.v(cmcx1)
let va = ac1.v(cmc1)
let ib = ac1.i(v.xprc1.vi)
let va_shunt = v(cmc1)
set net = 1
source $ROOT/benches/loop.ctl
source $ROOT/benches/cmfb_loop.ctl
.endc
.end
