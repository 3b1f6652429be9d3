v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -110 130 -110 {}
L 4 -130 110 130 110 {}
L 4 -130 -110 -130 110 {}
L 4 130 -110 130 110 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=vdd dir=inout}
B 5 -152.5 -72.5 -147.5 -67.5 {name=vss dir=inout}
B 5 -152.5 -52.5 -147.5 -47.5 {name=outp dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=outn dir=in}
B 5 147.5 -92.5 152.5 -87.5 {name=cmc dir=out}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vcm dir=in}
B 5 -152.5 7.5 -147.5 12.5 {name=cmref dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=p1 dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=p1b dir=in}
B 5 -152.5 67.5 -147.5 72.5 {name=p2 dir=in}
B 5 -152.5 87.5 -147.5 92.5 {name=p2b dir=in}
L 4 -150 -90 -130 -90 {}
T {vdd} -125 -96 0 0 0.2 0.2 {}
L 4 -150 -70 -130 -70 {}
T {vss} -125 -76 0 0 0.2 0.2 {}
L 4 -150 -50 -130 -50 {}
T {outp} -125 -56 0 0 0.2 0.2 {}
L 4 -150 -30 -130 -30 {}
T {outn} -125 -36 0 0 0.2 0.2 {}
L 4 130 -90 150 -90 {}
T {cmc} 125 -96 0 1 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
T {vcm} -125 -16 0 0 0.2 0.2 {}
L 4 -150 10 -130 10 {}
T {cmref} -125 4 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
T {p1} -125 24 0 0 0.2 0.2 {}
L 4 -150 50 -130 50 {}
T {p1b} -125 44 0 0 0.2 0.2 {}
L 4 -150 70 -130 70 {}
T {p2} -125 64 0 0 0.2 0.2 {}
L 4 -150 90 -130 90 {}
T {p2b} -125 84 0 0 0.2 0.2 {}
T {@symname} -60 -140 0 0 0.3 0.3 {}
T {@name} 135 -140 0 0 0.2 0.2 {}
