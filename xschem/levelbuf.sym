v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vdd dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=a dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
L 4 -80 -20 -60 -20 {}
T {vdd} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {vss} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {a} -55 14 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {y} 55 -6 0 1 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.3 0.3 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
