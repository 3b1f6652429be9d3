v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -350 130 -350 {}
L 4 -130 350 130 350 {}
L 4 -130 -350 -130 350 {}
L 4 130 -350 130 350 {}
B 5 -152.5 -332.5 -147.5 -327.5 {name=vdd dir=inout}
B 5 -152.5 -312.5 -147.5 -307.5 {name=vss dir=inout}
B 5 -152.5 -292.5 -147.5 -287.5 {name=vinp dir=in}
B 5 -152.5 -272.5 -147.5 -267.5 {name=vinn dir=in}
B 5 -152.5 -252.5 -147.5 -247.5 {name=vrefp dir=in}
B 5 -152.5 -232.5 -147.5 -227.5 {name=vrefn dir=in}
B 5 -152.5 -212.5 -147.5 -207.5 {name=vcm dir=in}
B 5 -152.5 -192.5 -147.5 -187.5 {name=vcmi dir=in}
B 5 -152.5 -172.5 -147.5 -167.5 {name=sump dir=inout}
B 5 -152.5 -152.5 -147.5 -147.5 {name=sumn dir=inout}
B 5 -152.5 -132.5 -147.5 -127.5 {name=outp dir=inout}
B 5 -152.5 -112.5 -147.5 -107.5 {name=outn dir=inout}
B 5 -152.5 -92.5 -147.5 -87.5 {name=p1 dir=in}
B 5 -152.5 -72.5 -147.5 -67.5 {name=p1b dir=in}
B 5 -152.5 -52.5 -147.5 -47.5 {name=p2 dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=p2b dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=ins dir=in}
B 5 -152.5 7.5 -147.5 12.5 {name=insb dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=inx dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=inxb dir=in}
B 5 -152.5 67.5 -147.5 72.5 {name=r1c dir=in}
B 5 -152.5 87.5 -147.5 92.5 {name=r1cb dir=in}
B 5 -152.5 107.5 -147.5 112.5 {name=r1h dir=in}
B 5 -152.5 127.5 -147.5 132.5 {name=r1hb dir=in}
B 5 -152.5 147.5 -147.5 152.5 {name=r1l dir=in}
B 5 -152.5 167.5 -147.5 172.5 {name=r1lb dir=in}
B 5 -152.5 187.5 -147.5 192.5 {name=r2c dir=in}
B 5 -152.5 207.5 -147.5 212.5 {name=r2cb dir=in}
B 5 -152.5 227.5 -147.5 232.5 {name=r2h dir=in}
B 5 -152.5 247.5 -147.5 252.5 {name=r2hb dir=in}
B 5 -152.5 267.5 -147.5 272.5 {name=r2l dir=in}
B 5 -152.5 287.5 -147.5 292.5 {name=r2lb dir=in}
B 5 -152.5 307.5 -147.5 312.5 {name=rsw dir=in}
B 5 -152.5 327.5 -147.5 332.5 {name=rswb dir=in}
L 4 -150 -330 -130 -330 {}
T {vdd} -125 -336 0 0 0.2 0.2 {}
L 4 -150 -310 -130 -310 {}
T {vss} -125 -316 0 0 0.2 0.2 {}
L 4 -150 -290 -130 -290 {}
T {vinp} -125 -296 0 0 0.2 0.2 {}
L 4 -150 -270 -130 -270 {}
T {vinn} -125 -276 0 0 0.2 0.2 {}
L 4 -150 -250 -130 -250 {}
T {vrefp} -125 -256 0 0 0.2 0.2 {}
L 4 -150 -230 -130 -230 {}
T {vrefn} -125 -236 0 0 0.2 0.2 {}
L 4 -150 -210 -130 -210 {}
T {vcm} -125 -216 0 0 0.2 0.2 {}
L 4 -150 -190 -130 -190 {}
T {vcmi} -125 -196 0 0 0.2 0.2 {}
L 4 -150 -170 -130 -170 {}
T {sump} -125 -176 0 0 0.2 0.2 {}
L 4 -150 -150 -130 -150 {}
T {sumn} -125 -156 0 0 0.2 0.2 {}
L 4 -150 -130 -130 -130 {}
T {outp} -125 -136 0 0 0.2 0.2 {}
L 4 -150 -110 -130 -110 {}
T {outn} -125 -116 0 0 0.2 0.2 {}
L 4 -150 -90 -130 -90 {}
T {p1} -125 -96 0 0 0.2 0.2 {}
L 4 -150 -70 -130 -70 {}
T {p1b} -125 -76 0 0 0.2 0.2 {}
L 4 -150 -50 -130 -50 {}
T {p2} -125 -56 0 0 0.2 0.2 {}
L 4 -150 -30 -130 -30 {}
T {p2b} -125 -36 0 0 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
T {ins} -125 -16 0 0 0.2 0.2 {}
L 4 -150 10 -130 10 {}
T {insb} -125 4 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
T {inx} -125 24 0 0 0.2 0.2 {}
L 4 -150 50 -130 50 {}
T {inxb} -125 44 0 0 0.2 0.2 {}
L 4 -150 70 -130 70 {}
T {r1c} -125 64 0 0 0.2 0.2 {}
L 4 -150 90 -130 90 {}
T {r1cb} -125 84 0 0 0.2 0.2 {}
L 4 -150 110 -130 110 {}
T {r1h} -125 104 0 0 0.2 0.2 {}
L 4 -150 130 -130 130 {}
T {r1hb} -125 124 0 0 0.2 0.2 {}
L 4 -150 150 -130 150 {}
T {r1l} -125 144 0 0 0.2 0.2 {}
L 4 -150 170 -130 170 {}
T {r1lb} -125 164 0 0 0.2 0.2 {}
L 4 -150 190 -130 190 {}
T {r2c} -125 184 0 0 0.2 0.2 {}
L 4 -150 210 -130 210 {}
T {r2cb} -125 204 0 0 0.2 0.2 {}
L 4 -150 230 -130 230 {}
T {r2h} -125 224 0 0 0.2 0.2 {}
L 4 -150 250 -130 250 {}
T {r2hb} -125 244 0 0 0.2 0.2 {}
L 4 -150 270 -130 270 {}
T {r2l} -125 264 0 0 0.2 0.2 {}
L 4 -150 290 -130 290 {}
T {r2lb} -125 284 0 0 0.2 0.2 {}
L 4 -150 310 -130 310 {}
T {rsw} -125 304 0 0 0.2 0.2 {}
L 4 -150 330 -130 330 {}
T {rswb} -125 324 0 0 0.2 0.2 {}
T {@symname} -60 -380 0 0 0.3 0.3 {}
T {@name} 135 -380 0 0 0.2 0.2 {}
