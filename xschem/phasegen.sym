v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -260 130 -260 {}
L 4 -130 260 130 260 {}
L 4 -130 -260 -130 260 {}
L 4 130 -260 130 260 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=vdd dir=inout}
B 5 -152.5 -222.5 -147.5 -217.5 {name=vss dir=inout}
B 5 -152.5 -202.5 -147.5 -197.5 {name=clk dir=in}
B 5 -152.5 -182.5 -147.5 -177.5 {name=d dir=in}
B 5 -152.5 -162.5 -147.5 -157.5 {name=db dir=in}
B 5 -152.5 -142.5 -147.5 -137.5 {name=inen dir=in}
B 5 -152.5 -122.5 -147.5 -117.5 {name=dac1en dir=in}
B 5 -152.5 -102.5 -147.5 -97.5 {name=dac2en dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=dac2fix dir=in}
B 5 -152.5 -62.5 -147.5 -57.5 {name=dac2pol dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=rst dir=in}
B 5 147.5 -242.5 152.5 -237.5 {name=p1 dir=out}
B 5 147.5 -222.5 152.5 -217.5 {name=p1b dir=out}
B 5 147.5 -202.5 152.5 -197.5 {name=p2 dir=out}
B 5 147.5 -182.5 152.5 -177.5 {name=p2b dir=out}
B 5 147.5 -162.5 152.5 -157.5 {name=p1d dir=out}
B 5 147.5 -142.5 152.5 -137.5 {name=p2d dir=out}
B 5 147.5 -122.5 152.5 -117.5 {name=ins dir=out}
B 5 147.5 -102.5 152.5 -97.5 {name=insb dir=out}
B 5 147.5 -82.5 152.5 -77.5 {name=inx dir=out}
B 5 147.5 -62.5 152.5 -57.5 {name=inxb dir=out}
B 5 147.5 -42.5 152.5 -37.5 {name=r1c dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=r1cb dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=r1h dir=out}
B 5 147.5 17.5 152.5 22.5 {name=r1hb dir=out}
B 5 147.5 37.5 152.5 42.5 {name=r1l dir=out}
B 5 147.5 57.5 152.5 62.5 {name=r1lb dir=out}
B 5 147.5 77.5 152.5 82.5 {name=r2c dir=out}
B 5 147.5 97.5 152.5 102.5 {name=r2cb dir=out}
B 5 147.5 117.5 152.5 122.5 {name=r2h dir=out}
B 5 147.5 137.5 152.5 142.5 {name=r2hb dir=out}
B 5 147.5 157.5 152.5 162.5 {name=r2l dir=out}
B 5 147.5 177.5 152.5 182.5 {name=r2lb dir=out}
B 5 147.5 197.5 152.5 202.5 {name=rsw dir=out}
B 5 147.5 217.5 152.5 222.5 {name=rswb dir=out}
B 5 147.5 237.5 152.5 242.5 {name=cclk dir=out}
L 4 -150 -240 -130 -240 {}
T {vdd} -125 -246 0 0 0.2 0.2 {}
L 4 -150 -220 -130 -220 {}
T {vss} -125 -226 0 0 0.2 0.2 {}
L 4 -150 -200 -130 -200 {}
T {clk} -125 -206 0 0 0.2 0.2 {}
L 4 -150 -180 -130 -180 {}
T {d} -125 -186 0 0 0.2 0.2 {}
L 4 -150 -160 -130 -160 {}
T {db} -125 -166 0 0 0.2 0.2 {}
L 4 -150 -140 -130 -140 {}
T {inen} -125 -146 0 0 0.2 0.2 {}
L 4 -150 -120 -130 -120 {}
T {dac1en} -125 -126 0 0 0.2 0.2 {}
L 4 -150 -100 -130 -100 {}
T {dac2en} -125 -106 0 0 0.2 0.2 {}
L 4 -150 -80 -130 -80 {}
T {dac2fix} -125 -86 0 0 0.2 0.2 {}
L 4 -150 -60 -130 -60 {}
T {dac2pol} -125 -66 0 0 0.2 0.2 {}
L 4 -150 -40 -130 -40 {}
T {rst} -125 -46 0 0 0.2 0.2 {}
L 4 130 -240 150 -240 {}
T {p1} 125 -246 0 1 0.2 0.2 {}
L 4 130 -220 150 -220 {}
T {p1b} 125 -226 0 1 0.2 0.2 {}
L 4 130 -200 150 -200 {}
T {p2} 125 -206 0 1 0.2 0.2 {}
L 4 130 -180 150 -180 {}
T {p2b} 125 -186 0 1 0.2 0.2 {}
L 4 130 -160 150 -160 {}
T {p1d} 125 -166 0 1 0.2 0.2 {}
L 4 130 -140 150 -140 {}
T {p2d} 125 -146 0 1 0.2 0.2 {}
L 4 130 -120 150 -120 {}
T {ins} 125 -126 0 1 0.2 0.2 {}
L 4 130 -100 150 -100 {}
T {insb} 125 -106 0 1 0.2 0.2 {}
L 4 130 -80 150 -80 {}
T {inx} 125 -86 0 1 0.2 0.2 {}
L 4 130 -60 150 -60 {}
T {inxb} 125 -66 0 1 0.2 0.2 {}
L 4 130 -40 150 -40 {}
T {r1c} 125 -46 0 1 0.2 0.2 {}
L 4 130 -20 150 -20 {}
T {r1cb} 125 -26 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
T {r1h} 125 -6 0 1 0.2 0.2 {}
L 4 130 20 150 20 {}
T {r1hb} 125 14 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
T {r1l} 125 34 0 1 0.2 0.2 {}
L 4 130 60 150 60 {}
T {r1lb} 125 54 0 1 0.2 0.2 {}
L 4 130 80 150 80 {}
T {r2c} 125 74 0 1 0.2 0.2 {}
L 4 130 100 150 100 {}
T {r2cb} 125 94 0 1 0.2 0.2 {}
L 4 130 120 150 120 {}
T {r2h} 125 114 0 1 0.2 0.2 {}
L 4 130 140 150 140 {}
T {r2hb} 125 134 0 1 0.2 0.2 {}
L 4 130 160 150 160 {}
T {r2l} 125 154 0 1 0.2 0.2 {}
L 4 130 180 150 180 {}
T {r2lb} 125 174 0 1 0.2 0.2 {}
L 4 130 200 150 200 {}
T {rsw} 125 194 0 1 0.2 0.2 {}
L 4 130 220 150 220 {}
T {rswb} 125 214 0 1 0.2 0.2 {}
L 4 130 240 150 240 {}
T {cclk} 125 234 0 1 0.2 0.2 {}
T {@symname} -60 -290 0 0 0.3 0.3 {}
T {@name} 135 -290 0 0 0.2 0.2 {}
