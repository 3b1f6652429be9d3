v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=vdd dir=inout}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vss dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vrefp dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=vrefn dir=in}
B 5 147.5 -62.5 152.5 -57.5 {name=nbias dir=out}
B 5 147.5 -42.5 152.5 -37.5 {name=ncas dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=pbias dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=pcas dir=out}
B 5 147.5 17.5 152.5 22.5 {name=cmref dir=out}
B 5 147.5 37.5 152.5 42.5 {name=vcm dir=out}
B 5 147.5 57.5 152.5 62.5 {name=vcmi dir=out}
L 4 -150 -60 -130 -60 {}
T {vdd} -125 -66 0 0 0.2 0.2 {}
L 4 -150 -40 -130 -40 {}
T {vss} -125 -46 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
T {vrefp} -125 -26 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {vrefn} -125 -6 0 0 0.2 0.2 {}
L 4 130 -60 150 -60 {}
T {nbias} 125 -66 0 1 0.2 0.2 {}
L 4 130 -40 150 -40 {}
T {ncas} 125 -46 0 1 0.2 0.2 {}
L 4 130 -20 150 -20 {}
T {pbias} 125 -26 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
T {pcas} 125 -6 0 1 0.2 0.2 {}
L 4 130 20 150 20 {}
T {cmref} 125 14 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
T {vcm} 125 34 0 1 0.2 0.2 {}
L 4 130 60 150 60 {}
T {vcmi} 125 54 0 1 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 135 -110 0 0 0.2 0.2 {}
