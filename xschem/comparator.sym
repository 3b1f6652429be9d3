v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vdd dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vss dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=inp dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=inn dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=clk dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=d dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=db dir=out}
L 4 -150 -40 -130 -40 {}
T {vdd} -125 -46 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
T {vss} -125 -26 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {inp} -125 -6 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
T {inn} -125 14 0 0 0.2 0.2 {}
L 4 -150 40 -130 40 {}
T {clk} -125 34 0 0 0.2 0.2 {}
L 4 130 -40 150 -40 {}
T {d} 125 -46 0 1 0.2 0.2 {}
L 4 130 -20 150 -20 {}
T {db} 125 -26 0 1 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} 135 -90 0 0 0.2 0.2 {}
