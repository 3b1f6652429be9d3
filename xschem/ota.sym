v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -100 130 -100 {}
L 4 -130 100 130 100 {}
L 4 -130 -100 -130 100 {}
L 4 130 -100 130 100 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=vdd dir=inout}
B 5 -152.5 -62.5 -147.5 -57.5 {name=vss dir=inout}
B 5 -152.5 -42.5 -147.5 -37.5 {name=inp dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=inn dir=in}
B 5 147.5 -82.5 152.5 -77.5 {name=outp dir=out}
B 5 147.5 -62.5 152.5 -57.5 {name=outn dir=out}
B 5 -152.5 -2.5 -147.5 2.5 {name=cmc dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=nbias dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=ncas dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=pbias dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=pcas dir=in}
L 4 -150 -80 -130 -80 {}
T {vdd} -125 -86 0 0 0.2 0.2 {}
L 4 -150 -60 -130 -60 {}
T {vss} -125 -66 0 0 0.2 0.2 {}
L 4 -150 -40 -130 -40 {}
T {inp} -125 -46 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
T {inn} -125 -26 0 0 0.2 0.2 {}
L 4 130 -80 150 -80 {}
T {outp} 125 -86 0 1 0.2 0.2 {}
L 4 130 -60 150 -60 {}
T {outn} 125 -66 0 1 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {cmc} -125 -6 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
T {nbias} -125 14 0 0 0.2 0.2 {}
L 4 -150 40 -130 40 {}
T {ncas} -125 34 0 0 0.2 0.2 {}
L 4 -150 60 -130 60 {}
T {pbias} -125 54 0 0 0.2 0.2 {}
L 4 -150 80 -130 80 {}
T {pcas} -125 74 0 0 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} 135 -130 0 0 0.2 0.2 {}
