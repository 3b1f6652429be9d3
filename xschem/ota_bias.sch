v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up: MS3 pulls pbias down until MS2 sees the core running.
MS1 is a weak pull-up, well under 1 uA} -300 -800 0 0 0.2 0.2 {}
T {MB2 is four MB1 units,
RB sets the 6 uA unit} 220 -350 0 0 0.2 0.2 {}
T {MP1 to MP5: one unit each, long for matching} 560 -780 0 0 0.2 0.2 {}
T {unit diode, the OTA
folding sink is 3.6 units} 620 -420 0 0 0.2 0.2 {}
T {copy of the OTA
common-mode sink} 820 -420 0 0 0.2 0.2 {}
T {MN5, MP6: replicas of the OTA cascodes.
RN and RP set their headroom and track RB} 1040 -335 0 0 0.2 0.2 {}
T {eight equal units
between the references} 0 -150 0 0 0.2 0.2 {}
T {hold VCM and VCMI against
the DAC plate charge} 290 205 0 0 0.2 0.2 {}
T {estimated wire loads} 490 205 0 0 0.2 0.2 {}
N -300 -700 -200 -700 {lab=vdd}
N -200 -700 200 -700 {lab=vdd}
N 200 -700 400 -700 {lab=vdd}
N 400 -700 600 -700 {lab=vdd}
N 600 -700 800 -700 {lab=vdd}
N 800 -700 1000 -700 {lab=vdd}
N 1000 -700 1200 -700 {lab=vdd}
N -200 -700 -200 -650 {lab=vdd}
N 200 -700 200 -650 {lab=vdd}
N 400 -700 400 -650 {lab=vdd}
N 600 -700 600 -650 {lab=vdd}
N 800 -700 800 -650 {lab=vdd}
N 1000 -700 1000 -650 {lab=vdd}
N 1200 -700 1200 -670 {lab=vdd}
N -300 -280 -200 -280 {lab=vss}
N -200 -280 -40 -280 {lab=vss}
N -40 -280 200 -280 {lab=vss}
N 200 -280 400 -280 {lab=vss}
N 400 -280 600 -280 {lab=vss}
N 600 -280 800 -280 {lab=vss}
N 800 -280 1000 -280 {lab=vss}
N 1000 -280 1200 -280 {lab=vss}
N -200 -590 -200 -540 {lab=kick}
N -200 -540 -200 -500 {lab=kick}
N -200 -540 -80 -540 {lab=kick}
N -80 -540 -80 -470 {lab=kick}
N -200 -440 -200 -280 {lab=vss}
N -40 -500 -40 -560 {lab=pbias}
N -40 -440 -40 -280 {lab=vss}
N 240 -620 300 -620 {lab=pbias}
N 300 -620 360 -620 {lab=pbias}
N 300 -620 300 -560 {lab=pbias}
N 300 -560 400 -560 {lab=pbias}
N 400 -590 400 -560 {lab=pbias}
N 400 -560 400 -500 {lab=pbias}
N 400 -560 480 -560 {lab=pbias}
N 200 -590 200 -530 {lab=core}
N 200 -530 200 -500 {lab=core}
N 200 -530 300 -530 {lab=core}
N 300 -530 300 -470 {lab=core}
N 240 -470 300 -470 {lab=core}
N 300 -470 360 -470 {lab=core}
N 200 -440 200 -280 {lab=vss}
N 400 -440 400 -410 {lab=rdeg}
N 400 -350 400 -280 {lab=vss}
N 600 -590 600 -530 {lab=nbias}
N 600 -530 600 -500 {lab=nbias}
N 560 -530 600 -530 {lab=nbias}
N 560 -530 560 -470 {lab=nbias}
N 600 -530 680 -530 {lab=nbias}
N 600 -440 600 -280 {lab=vss}
N 800 -590 800 -530 {lab=cmref}
N 800 -530 800 -500 {lab=cmref}
N 760 -530 800 -530 {lab=cmref}
N 760 -530 760 -470 {lab=cmref}
N 800 -530 880 -530 {lab=cmref}
N 800 -440 800 -280 {lab=vss}
N 1000 -590 1000 -530 {lab=ncas}
N 1000 -530 1000 -500 {lab=ncas}
N 960 -530 1000 -530 {lab=ncas}
N 960 -530 960 -470 {lab=ncas}
N 1000 -530 1080 -530 {lab=ncas}
N 1000 -440 1000 -410 {lab=nshift}
N 1000 -350 1000 -280 {lab=vss}
N 1200 -610 1200 -590 {lab=pshift}
N 1200 -530 1200 -500 {lab=pcas}
N 1200 -500 1200 -470 {lab=pcas}
N 1160 -560 1160 -500 {lab=pcas}
N 1160 -500 1200 -500 {lab=pcas}
N 1200 -500 1280 -500 {lab=pcas}
N 1200 -410 1200 -280 {lab=vss}
N 140 -220 200 -220 {lab=vrefp}
N 200 -220 200 -190 {lab=vrefp}
N 200 -130 200 -110 {lab=a1}
N 200 -50 200 -30 {lab=a2}
N 200 30 200 50 {lab=a3}
N 200 110 200 130 {lab=vcm}
N 200 190 200 210 {lab=b1}
N 200 270 200 290 {lab=b2}
N 200 350 200 370 {lab=vcmi}
N 200 430 200 460 {lab=vrefn}
N 140 460 200 460 {lab=vrefn}
N 200 120 340 120 {lab=vcm}
N 340 120 460 120 {lab=vcm}
N 460 120 560 120 {lab=vcm}
N 200 360 340 360 {lab=vcmi}
N 340 360 460 360 {lab=vcmi}
N 460 360 560 360 {lab=vcmi}
C {iopin.sym} -300 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -280 0 1 {name=p2 lab=vss}
C {ipin.sym} 140 -220 0 0 {name=p3 lab=vrefp}
C {ipin.sym} 140 460 0 0 {name=p4 lab=vrefn}
C {opin.sym} 680 -530 0 0 {name=p5 lab=nbias}
C {opin.sym} 1080 -530 0 0 {name=p6 lab=ncas}
C {opin.sym} 480 -560 0 0 {name=p7 lab=pbias}
C {opin.sym} 1280 -500 0 0 {name=p8 lab=pcas}
C {opin.sym} 880 -530 0 0 {name=p9 lab=cmref}
C {opin.sym} 560 120 0 0 {name=p10 lab=vcm}
C {opin.sym} 560 360 0 0 {name=p11 lab=vcmi}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -620 0 0 {name=MS1
L=20
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -240 -620 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -620 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -140 -540 0 0 {name=l3 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -470 0 0 {name=MS2
L=1
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -240 -470 0 0 {name=l4 sig_type=std_logic lab=core}
C {lab_pin.sym} -200 -470 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 -470 0 0 {name=MS3
L=1
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -40 -560 0 1 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -40 -470 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -620 0 1 {name=MP1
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
C {lab_pin.sym} 200 -620 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -620 0 0 {name=MP2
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
C {lab_pin.sym} 400 -620 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 250 -530 0 0 {name=l10 sig_type=std_logic lab=core}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -470 0 1 {name=MB1
L=4
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 200 -470 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -470 0 0 {name=MB2
L=4
W=16
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 400 -470 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 -425 1 0 {name=l13 sig_type=std_logic lab=rdeg}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -380 0 0 {name=RB
L=78.01
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 380 -380 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -620 0 0 {name=MP3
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
C {lab_pin.sym} 560 -620 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 600 -620 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 -470 0 0 {name=MN3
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
C {lab_pin.sym} 600 -470 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -620 0 0 {name=MP4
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
C {lab_pin.sym} 760 -620 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 800 -620 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 -470 0 0 {name=MN4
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
C {lab_pin.sym} 800 -470 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -620 0 0 {name=MP5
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
C {lab_pin.sym} 960 -620 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1000 -620 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -470 0 0 {name=MN5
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
C {lab_pin.sym} 1000 -470 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1000 -425 1 0 {name=l24 sig_type=std_logic lab=nshift}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -380 0 0 {name=RN
L=254.32
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 -380 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -640 0 0 {name=RP
L=254.32
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1180 -640 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1200 -600 1 0 {name=l27 sig_type=std_logic lab=pshift}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -560 0 0 {name=MP6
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
C {lab_pin.sym} 1200 -560 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -440 0 0 {name=MN6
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
C {lab_pin.sym} 1160 -440 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1200 -440 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -160 0 0 {name=RT1
L=35.70
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 -160 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -120 0 1 {name=l32 sig_type=std_logic lab=a1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -80 0 0 {name=RT2
L=35.70
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 -80 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -40 0 1 {name=l34 sig_type=std_logic lab=a2}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=RT3
L=35.70
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 0 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 40 0 1 {name=l36 sig_type=std_logic lab=a3}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 80 0 0 {name=RT4
L=35.70
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 80 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 160 0 0 {name=RT5
L=35.70
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 200 0 1 {name=l39 sig_type=std_logic lab=b1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 240 0 0 {name=RT6
L=35.70
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 240 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 280 0 1 {name=l41 sig_type=std_logic lab=b2}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 320 0 0 {name=RT7
L=35.70
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 320 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 400 0 0 {name=RT8
L=35.70
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 180 400 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 150 0 0 {name=CVCM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 180 0 0 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 460 150 0 0 {name=C1
m=1
value=20f}
C {lab_pin.sym} 460 180 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 390 0 0 {name=CVCMI model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 420 0 0 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 460 390 0 0 {name=C2
m=1
value=20f}
C {lab_pin.sym} 460 420 0 0 {name=l47 sig_type=std_logic lab=vss}
