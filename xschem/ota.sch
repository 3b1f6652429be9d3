v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {40 uA tail, shorter than the mirrors
for headroom at 1.62 V} 520 -600 0 0 0.2 0.2 {}
T {384 um2 for offset,
W/L 24 keeps Vsg low} 280 -220 0 0 0.2 0.2 {}
T {MLN, MLP: one unit each, long for matching} 1880 -575 0 0 0.2 0.2 {}
T {cascodes: copies of the bias replicas MP6 and MN5;
NMOS at 8 um keeps 0.1 V above Vdsat at 125 C, 1.62 V} 1880 -470 0 0 0.2 0.2 {}
T {MSN, MSP: 20 uA, long for matching
MCN, MCP: one unit each, mirrored from cmref} 1880 -180 0 0 0.2 0.2 {}
T {estimated wire loads} 280 -10 0 0 0.2 0.2 {}
N 360 -640 420 -640 {lab=vdd}
N 420 -640 1000 -640 {lab=vdd}
N 1000 -640 1500 -640 {lab=vdd}
N 420 -640 420 -590 {lab=vdd}
N 320 -560 380 -560 {lab=pbias}
N 420 -530 420 -470 {lab=tail}
N 260 -470 420 -470 {lab=tail}
N 420 -470 580 -470 {lab=tail}
N 260 -470 260 -430 {lab=tail}
N 580 -470 580 -430 {lab=tail}
N 160 -400 220 -400 {lab=inp}
N 620 -400 680 -400 {lab=inn}
N 260 -370 260 -240 {lab=foldn}
N 260 -240 1000 -240 {lab=foldn}
N 580 -370 580 -320 {lab=foldp}
N 1000 -640 1000 -590 {lab=vdd}
N 900 -560 960 -560 {lab=pbias}
N 1000 -530 1000 -490 {lab=loadn}
N 900 -460 960 -460 {lab=pcas}
N 1000 -430 1000 -380 {lab=outn}
N 1000 -380 1000 -350 {lab=outn}
N 1000 -380 1260 -380 {lab=outn}
N 900 -320 960 -320 {lab=ncas}
N 1000 -290 1000 -240 {lab=foldn}
N 1000 -240 1000 -190 {lab=foldn}
N 1000 -240 1160 -240 {lab=foldn}
N 1160 -240 1160 -190 {lab=foldn}
N 900 -160 960 -160 {lab=nbias}
N 1200 -160 1260 -160 {lab=cmc}
N 1000 -130 1000 -80 {lab=vss}
N 1160 -130 1160 -80 {lab=vss}
N 1500 -640 1500 -590 {lab=vdd}
N 1420 -560 1460 -560 {lab=pbias}
N 1500 -530 1500 -490 {lab=loadp}
N 1420 -460 1460 -460 {lab=pcas}
N 1500 -430 1500 -380 {lab=outp}
N 1500 -380 1500 -350 {lab=outp}
N 1500 -380 1800 -380 {lab=outp}
N 1420 -320 1460 -320 {lab=ncas}
N 1500 -290 1500 -240 {lab=foldp}
N 1500 -240 1500 -190 {lab=foldp}
N 1500 -240 1660 -240 {lab=foldp}
N 1660 -240 1660 -190 {lab=foldp}
N 1420 -160 1460 -160 {lab=nbias}
N 1700 -160 1740 -160 {lab=cmc}
N 1500 -130 1500 -80 {lab=vss}
N 1660 -130 1660 -80 {lab=vss}
N 860 -80 1000 -80 {lab=vss}
N 1000 -80 1160 -80 {lab=vss}
N 1160 -80 1500 -80 {lab=vss}
N 1500 -80 1660 -80 {lab=vss}
C {iopin.sym} 360 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} 860 -80 0 1 {name=p2 lab=vss}
C {ipin.sym} 160 -400 0 0 {name=p3 lab=inp}
C {ipin.sym} 680 -400 0 1 {name=p4 lab=inn}
C {opin.sym} 1800 -380 0 0 {name=p5 lab=outp}
C {opin.sym} 1260 -380 0 0 {name=p6 lab=outn}
C {ipin.sym} 1260 -160 0 1 {name=p7 lab=cmc}
C {ipin.sym} 900 -160 0 0 {name=p8 lab=nbias}
C {ipin.sym} 900 -320 0 0 {name=p9 lab=ncas}
C {ipin.sym} 320 -560 0 0 {name=p10 lab=pbias}
C {ipin.sym} 900 -460 0 0 {name=p11 lab=pcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -560 0 0 {name=MT
L=4
W=80
nf=1
mult=1
ad=23.2
pd=160.58
as=23.2
ps=160.58
nrd=0.00362 nrs=0.00362
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -560 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 340 -470 0 0 {name=l2 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -400 0 0 {name=M1
L=4
W=96
nf=1
mult=1
ad=27.84
pd=192.58
as=27.84
ps=192.58
nrd=0.00302 nrs=0.00302
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 1 {name=M2
L=4
W=96
nf=1
mult=1
ad=27.84
pd=192.58
as=27.84
ps=192.58
nrd=0.00302 nrs=0.00302
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 760 -240 0 0 {name=l5 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 580 -320 0 0 {name=l6 sig_type=std_logic lab=foldp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -560 0 0 {name=MLN
L=8
W=24
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd=0.01208 nrs=0.01208
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 -560 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -560 0 0 {name=l8 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 1000 -510 1 0 {name=l9 sig_type=std_logic lab=loadn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -460 0 0 {name=MPCN
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 -460 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -320 0 0 {name=MNCN
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1000 -320 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -160 0 0 {name=MSN
L=8
W=25
nf=1
mult=1
ad=7.25
pd=50.58
as=7.25
ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -160 0 1 {name=MCN
L=8
W=7
nf=1
mult=1
ad=2.03
pd=14.58
as=2.03
ps=14.58
nrd=0.04143 nrs=0.04143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 -160 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -560 0 0 {name=MLP
L=8
W=24
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd=0.01208 nrs=0.01208
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1500 -560 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -560 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 1500 -510 1 0 {name=l16 sig_type=std_logic lab=loadp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -460 0 0 {name=MPCP
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1500 -460 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -460 0 0 {name=l18 sig_type=std_logic lab=pcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -320 0 0 {name=MNCP
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1500 -320 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -320 0 0 {name=l20 sig_type=std_logic lab=ncas}
C {lab_wire.sym} 1580 -240 0 0 {name=l21 sig_type=std_logic lab=foldp}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -160 0 0 {name=MSP
L=8
W=25
nf=1
mult=1
ad=7.25
pd=50.58
as=7.25
ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1500 -160 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -160 0 0 {name=l23 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -160 0 1 {name=MCP
L=8
W=7
nf=1
mult=1
ad=2.03
pd=14.58
as=2.03
ps=14.58
nrd=0.04143 nrs=0.04143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 -160 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -160 0 1 {name=l25 sig_type=std_logic lab=cmc}
C {capa.sym} 300 60 0 0 {name=C1
m=1
value=10f}
C {lab_pin.sym} 300 30 0 0 {name=l26 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 300 90 0 0 {name=l27 sig_type=std_logic lab=vss}
C {capa.sym} 420 60 0 0 {name=C2
m=1
value=10f}
C {lab_pin.sym} 420 30 0 0 {name=l28 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 420 90 0 0 {name=l29 sig_type=std_logic lab=vss}
C {capa.sym} 540 60 0 0 {name=C3
m=1
value=5f}
C {lab_pin.sym} 540 30 0 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 90 0 0 {name=l31 sig_type=std_logic lab=vss}
C {capa.sym} 660 60 0 0 {name=C4
m=1
value=5f}
C {lab_pin.sym} 660 30 0 0 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 90 0 0 {name=l33 sig_type=std_logic lab=vss}
