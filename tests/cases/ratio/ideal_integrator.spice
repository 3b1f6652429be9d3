* Ideal stand-in for the ratio deck's tests only, never for the channel

.subckt integrator vdd vss vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn p1 p1b p2 p2b
+ ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb

* P HALF
cinp tpp binp {cin}
crp tpp br1p {cr1}
cip sump outn {6 * unit}
cup xp bup {unit}
csp tpp xp {unit}
cshp xp vcm {2 * unit}
cxp xp 0 {cx}
sinp binp vinp ins 0 closed
sr1cp br1p vcm r1c 0 closed
sr1hp br1p vrefp r1h 0 closed
sr1lp br1p vrefn r1l 0 closed
sr2cp bup vcm r2c 0 closed
sr2hp bup vrefp r2h 0 closed
sr2lp bup vrefn r2l 0 closed
stopp tpp vcmi p1 0 closed
ssump tpp sump p2 0 closed
sxp xp vcmi p1 0 closed
sresetp sump vcmi rsw 0 closed

* N HALF
cinn tpn binn {cin}
crn tpn br1n {cr1}
cin sumn outp {6 * unit}
cun xn bun {unit}
csn tpn xn {unit}
cshn xn vcm {2 * unit}
cxn xn 0 {cx}
sinn binn vinn ins 0 closed
sr1cn br1n vcm r1c 0 closed
sr1hn br1n vrefn r1h 0 closed
sr1ln br1n vrefp r1l 0 closed
sr2cn bun vcm r2c 0 closed
sr2hn bun vrefn r2h 0 closed
sr2ln bun vrefp r2l 0 closed
stopn tpn vcmi p1 0 closed
ssumn tpn sumn p2 0 closed
sxn xn vcmi p1 0 closed
sresetn sumn vcmi rsw 0 closed

sinx binp binn inx 0 closed
sout outp outn rsw 0 closed
.model closed sw vt=0.9 ron=10 roff=1e12
.ends
