v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LVT transmission gates throughout, NMOS at minimum size,
PMOS at the shortest LVT length} 40 -420 0 0 0.2 0.2 {}
T {refresh and sense capacitors are equal units,
so the sense error halves every cycle} 1300 -420 0 0 0.2 0.2 {}
T {estimated wire load} 1220 40 0 0 0.2 0.2 {}
N 80 -290 280 -290 {lab=vcm}
N 80 -230 280 -230 {lab=topp}
N 280 -230 410 -230 {lab=topp}
N 410 -230 540 -230 {lab=topp}
N 540 -230 740 -230 {lab=topp}
N 540 -290 740 -290 {lab=outp}
N 740 -290 880 -290 {lab=outp}
N 880 -340 880 -290 {lab=outp}
N 880 -290 880 -200 {lab=outp}
N 410 -230 410 -200 {lab=topp}
N 410 -140 410 -110 {lab=botp}
N 80 -110 280 -110 {lab=botp}
N 280 -110 410 -110 {lab=botp}
N 410 -110 540 -110 {lab=botp}
N 540 -110 740 -110 {lab=botp}
N 80 -50 280 -50 {lab=cmref}
N 540 -50 740 -50 {lab=cmc}
N 740 -50 880 -50 {lab=cmc}
N 880 -140 880 -50 {lab=cmc}
N 880 -50 1000 -50 {lab=cmc}
N 1000 -50 1120 -50 {lab=cmc}
N 1000 -50 1000 20 {lab=cmc}
N 1120 -140 1120 -50 {lab=cmc}
N 1120 -50 1260 -50 {lab=cmc}
N 1260 -50 1460 -50 {lab=cmc}
N 1120 -340 1120 -290 {lab=outn}
N 1120 -290 1120 -200 {lab=outn}
N 1120 -290 1260 -290 {lab=outn}
N 1260 -290 1460 -290 {lab=outn}
N 1260 -230 1460 -230 {lab=topn}
N 1460 -230 1590 -230 {lab=topn}
N 1590 -230 1720 -230 {lab=topn}
N 1720 -230 1920 -230 {lab=topn}
N 1590 -230 1590 -200 {lab=topn}
N 1590 -140 1590 -110 {lab=botn}
N 1260 -110 1460 -110 {lab=botn}
N 1460 -110 1590 -110 {lab=botn}
N 1590 -110 1720 -110 {lab=botn}
N 1720 -110 1920 -110 {lab=botn}
N 1720 -290 1920 -290 {lab=vcm}
N 1720 -50 1920 -50 {lab=cmref}
C {iopin.sym} -200 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} 880 -340 1 0 {name=p3 lab=outp}
C {ipin.sym} 1120 -340 1 0 {name=p4 lab=outn}
C {opin.sym} 1000 20 1 0 {name=p5 lab=cmc}
C {ipin.sym} -200 -400 0 0 {name=p6 lab=vcm}
C {ipin.sym} -200 -370 0 0 {name=p7 lab=cmref}
C {ipin.sym} -200 -340 0 0 {name=p8 lab=p1}
C {ipin.sym} -200 -310 0 0 {name=p9 lab=p1b}
C {ipin.sym} -200 -280 0 0 {name=p10 lab=p2}
C {ipin.sym} -200 -250 0 0 {name=p11 lab=p2b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -260 2 0 {name=ST1PN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 80 -260 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -260 0 1 {name=l2 sig_type=std_logic lab=p1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -260 0 0 {name=ST1PP
L=0.35
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.34524 nrs=0.34524
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -260 0 0 {name=l4 sig_type=std_logic lab=p1b}
C {lab_wire.sym} 180 -290 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 180 -230 0 0 {name=l6 sig_type=std_logic lab=topp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -260 2 0 {name=ST2PN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 -260 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -260 0 1 {name=l8 sig_type=std_logic lab=p2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -260 0 0 {name=ST2PP
L=0.35
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.34524 nrs=0.34524
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 -260 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -260 0 0 {name=l10 sig_type=std_logic lab=p2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 -170 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -80 2 0 {name=SB1PP
L=0.35
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.34524 nrs=0.34524
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 80 -80 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -80 0 1 {name=l12 sig_type=std_logic lab=p1b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -80 0 0 {name=SB1PN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 -80 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -80 0 0 {name=l14 sig_type=std_logic lab=p1}
C {lab_wire.sym} 180 -110 0 0 {name=l15 sig_type=std_logic lab=botp}
C {lab_wire.sym} 180 -50 0 0 {name=l16 sig_type=std_logic lab=cmref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -80 2 0 {name=SB2PP
L=0.35
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.34524 nrs=0.34524
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 -80 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -80 0 1 {name=l18 sig_type=std_logic lab=p2b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -80 0 0 {name=SB2PN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 -80 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -80 0 0 {name=l20 sig_type=std_logic lab=p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -170 0 0 {name=CCP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -170 0 0 {name=CCN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -260 0 1 {name=ST2NP
L=0.35
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.34524 nrs=0.34524
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 -260 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -260 0 1 {name=l22 sig_type=std_logic lab=p2b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -260 2 1 {name=ST2NN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 -260 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -260 0 0 {name=l24 sig_type=std_logic lab=p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1590 -170 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -260 0 1 {name=ST1NP
L=0.35
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.34524 nrs=0.34524
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 -260 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -260 0 1 {name=l26 sig_type=std_logic lab=p1b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -260 2 1 {name=ST1NN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1920 -260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -260 0 0 {name=l28 sig_type=std_logic lab=p1}
C {lab_wire.sym} 1820 -290 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 1820 -230 0 0 {name=l30 sig_type=std_logic lab=topn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -80 0 1 {name=SB2NN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 -80 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -80 0 1 {name=l32 sig_type=std_logic lab=p2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -80 2 1 {name=SB2NP
L=0.35
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.34524 nrs=0.34524
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 -80 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -80 0 0 {name=l34 sig_type=std_logic lab=p2b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -80 0 1 {name=SB1NN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 -80 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -80 0 1 {name=l36 sig_type=std_logic lab=p1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -80 2 1 {name=SB1NP
L=0.35
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.34524 nrs=0.34524
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1920 -80 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -80 0 0 {name=l38 sig_type=std_logic lab=p1b}
C {lab_wire.sym} 1820 -110 0 0 {name=l39 sig_type=std_logic lab=botn}
C {lab_wire.sym} 1820 -50 0 0 {name=l40 sig_type=std_logic lab=cmref}
C {capa.sym} 1160 60 0 0 {name=C1
m=1
value=5f}
C {lab_pin.sym} 1160 30 0 0 {name=l41 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1160 90 0 0 {name=l42 sig_type=std_logic lab=vss}
