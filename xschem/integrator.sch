v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P HALF} -480 -880 0 0 0.4 0.4 {}
T {N HALF} -480 20 0 0 0.4 0.4 {}
T {Bottom-plate switches 2/0.15 and 3/0.35: the bottom plate settles well under 1 ns at ss_cold} -480 -620 0 0 0.2 0.2 {}
T {Top-plate switches 1/0.15 and 1/0.35: small, for low charge injection} 380 -860 0 0 0.2 0.2 {}
T {Reset switches are small: they have a whole cycle} 760 -350 0 0 0.2 0.2 {}
T {Ci = 6 units: Cin/Ci = 1/3 keeps the output within 0.25 V a side} 760 -600 0 0 0.2 0.2 {}
T {K = Cu Cs / (Cu + Cs + 2 Csh + Cx) / Cr1, nominally 1/8;
Cx is the split-node parasitic, which the extracted layout gives} 300 -150 0 0 0.2 0.2 {}
T {Every unit is 5 x 5 um and its own instance, so that each draws its own mismatch.
The first terminal of every MIM is its top plate.} -480 -1000 0 0 0.25 0.25 {}

C {iopin.sym} -800 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -730 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -690 0 0 {name=p3 lab=vinp}
C {ipin.sym} -800 -660 0 0 {name=p4 lab=vinn}
C {ipin.sym} -800 -630 0 0 {name=p5 lab=vrefp}
C {ipin.sym} -800 -600 0 0 {name=p6 lab=vrefn}
C {ipin.sym} -800 -570 0 0 {name=p7 lab=vcm}
C {ipin.sym} -800 -540 0 0 {name=p8 lab=vcmi}
C {iopin.sym} -800 -500 0 0 {name=p9 lab=sump}
C {iopin.sym} -800 -470 0 0 {name=p10 lab=sumn}
C {iopin.sym} -800 -440 0 0 {name=p11 lab=outp}
C {iopin.sym} -800 -410 0 0 {name=p12 lab=outn}
C {ipin.sym} -800 -370 0 0 {name=p13 lab=p1}
C {ipin.sym} -800 -340 0 0 {name=p14 lab=p1b}
C {ipin.sym} -800 -310 0 0 {name=p15 lab=p2}
C {ipin.sym} -800 -280 0 0 {name=p16 lab=p2b}
C {ipin.sym} -800 -250 0 0 {name=p17 lab=ins}
C {ipin.sym} -800 -220 0 0 {name=p18 lab=insb}
C {ipin.sym} -800 -190 0 0 {name=p19 lab=inx}
C {ipin.sym} -800 -160 0 0 {name=p20 lab=inxb}
C {ipin.sym} -800 -130 0 0 {name=p21 lab=r1c}
C {ipin.sym} -800 -100 0 0 {name=p22 lab=r1cb}
C {ipin.sym} -800 -70 0 0 {name=p23 lab=r1h}
C {ipin.sym} -800 -40 0 0 {name=p24 lab=r1hb}
C {ipin.sym} -800 -10 0 0 {name=p25 lab=r1l}
C {ipin.sym} -800 20 0 0 {name=p26 lab=r1lb}
C {ipin.sym} -800 50 0 0 {name=p27 lab=r2c}
C {ipin.sym} -800 80 0 0 {name=p28 lab=r2cb}
C {ipin.sym} -800 110 0 0 {name=p29 lab=r2h}
C {ipin.sym} -800 140 0 0 {name=p30 lab=r2hb}
C {ipin.sym} -800 170 0 0 {name=p31 lab=r2l}
C {ipin.sym} -800 200 0 0 {name=p32 lab=r2lb}
C {ipin.sym} -800 230 0 0 {name=p33 lab=rsw}
C {ipin.sym} -800 260 0 0 {name=p34 lab=rswb}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -700 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -700 0 1 {name=MP4 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l1 lab=ins}
C {lab_pin.sym} 140 -700 0 1 {name=l2 lab=insb}
C {lab_pin.sym} 20 -700 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 100 -700 0 0 {name=l4 lab=vdd}
N 20 -730 60 -730 {lab=vinp}
N 60 -730 100 -730 {lab=vinp}
N 60 -730 60 -760 {lab=vinp}
C {lab_pin.sym} 60 -760 0 0 {name=l5 lab=vinp}
N 20 -670 60 -670 {lab=binp}
N 60 -670 100 -670 {lab=binp}
N 60 -670 60 -640 {lab=binp}
N 60 -640 160 -640 {lab=binp}
C {lab_pin.sym} 60 -640 0 0 {name=l6 lab=binp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 190 -640 1 0 {name=CINP[1:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 220 -640 300 -640 {lab=tpp}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 -500 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -500 0 1 {name=MP5 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -500 -500 0 0 {name=l7 lab=r1c}
C {lab_pin.sym} -340 -500 0 1 {name=l8 lab=r1cb}
C {lab_pin.sym} -460 -500 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -380 -500 0 0 {name=l10 lab=vdd}
N -460 -530 -420 -530 {lab=vcm}
N -420 -530 -380 -530 {lab=vcm}
N -420 -530 -420 -560 {lab=vcm}
C {lab_pin.sym} -420 -560 0 0 {name=l11 lab=vcm}
N -460 -470 -420 -470 {lab=br1p}
N -420 -470 -380 -470 {lab=br1p}
N -420 -470 -420 -440 {lab=br1p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 -500 0 0 {name=MN6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -500 0 1 {name=MP6 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -260 -500 0 0 {name=l12 lab=r1h}
C {lab_pin.sym} -100 -500 0 1 {name=l13 lab=r1hb}
C {lab_pin.sym} -220 -500 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -140 -500 0 0 {name=l15 lab=vdd}
N -220 -530 -180 -530 {lab=vrefp}
N -180 -530 -140 -530 {lab=vrefp}
N -180 -530 -180 -560 {lab=vrefp}
C {lab_pin.sym} -180 -560 0 0 {name=l16 lab=vrefp}
N -220 -470 -180 -470 {lab=br1p}
N -180 -470 -140 -470 {lab=br1p}
N -180 -470 -180 -440 {lab=br1p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=MN7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -500 0 1 {name=MP7 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l17 lab=r1l}
C {lab_pin.sym} 140 -500 0 1 {name=l18 lab=r1lb}
C {lab_pin.sym} 20 -500 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 100 -500 0 0 {name=l20 lab=vdd}
N 20 -530 60 -530 {lab=vrefn}
N 60 -530 100 -530 {lab=vrefn}
N 60 -530 60 -560 {lab=vrefn}
C {lab_pin.sym} 60 -560 0 0 {name=l21 lab=vrefn}
N 20 -470 60 -470 {lab=br1p}
N 60 -470 100 -470 {lab=br1p}
N 60 -470 60 -440 {lab=br1p}
N -420 -440 -180 -440 {lab=br1p}
N -180 -440 60 -440 {lab=br1p}
N 60 -440 160 -440 {lab=br1p}
C {lab_pin.sym} -420 -440 0 0 {name=l22 lab=br1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 190 -440 1 0 {name=CRP[1:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 220 -440 300 -440 {lab=tpp}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 -300 0 0 {name=MN8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -300 0 1 {name=MP8 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -500 -300 0 0 {name=l23 lab=r2c}
C {lab_pin.sym} -340 -300 0 1 {name=l24 lab=r2cb}
C {lab_pin.sym} -460 -300 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -380 -300 0 0 {name=l26 lab=vdd}
N -460 -330 -420 -330 {lab=vcm}
N -420 -330 -380 -330 {lab=vcm}
N -420 -330 -420 -360 {lab=vcm}
C {lab_pin.sym} -420 -360 0 0 {name=l27 lab=vcm}
N -460 -270 -420 -270 {lab=bup}
N -420 -270 -380 -270 {lab=bup}
N -420 -270 -420 -240 {lab=bup}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 -300 0 0 {name=MN9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -300 0 1 {name=MP9 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -260 -300 0 0 {name=l28 lab=r2h}
C {lab_pin.sym} -100 -300 0 1 {name=l29 lab=r2hb}
C {lab_pin.sym} -220 -300 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -140 -300 0 0 {name=l31 lab=vdd}
N -220 -330 -180 -330 {lab=vrefp}
N -180 -330 -140 -330 {lab=vrefp}
N -180 -330 -180 -360 {lab=vrefp}
C {lab_pin.sym} -180 -360 0 0 {name=l32 lab=vrefp}
N -220 -270 -180 -270 {lab=bup}
N -180 -270 -140 -270 {lab=bup}
N -180 -270 -180 -240 {lab=bup}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MN10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -300 0 1 {name=MP10 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l33 lab=r2l}
C {lab_pin.sym} 140 -300 0 1 {name=l34 lab=r2lb}
C {lab_pin.sym} 20 -300 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 100 -300 0 0 {name=l36 lab=vdd}
N 20 -330 60 -330 {lab=vrefn}
N 60 -330 100 -330 {lab=vrefn}
N 60 -330 60 -360 {lab=vrefn}
C {lab_pin.sym} 60 -360 0 0 {name=l37 lab=vrefn}
N 20 -270 60 -270 {lab=bup}
N 60 -270 100 -270 {lab=bup}
N 60 -270 60 -240 {lab=bup}
N -420 -240 -180 -240 {lab=bup}
N -180 -240 60 -240 {lab=bup}
N 60 -240 160 -240 {lab=bup}
C {lab_pin.sym} -420 -240 0 0 {name=l38 lab=bup}
C {sky130_fd_pr/cap_mim_m3_1.sym} 190 -240 1 0 {name=CUP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 220 -240 300 -240 {lab=xp}
N 300 -240 420 -240 {lab=xp}
N 420 -240 520 -240 {lab=xp}
C {lab_pin.sym} 220 -240 0 1 {name=l39 lab=xp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -270 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -210 0 0 {name=CSHP[1:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l40 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -210 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -210 0 1 {name=MP3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -210 0 0 {name=l41 lab=p1}
C {lab_pin.sym} 640 -210 0 1 {name=l42 lab=p1b}
C {lab_pin.sym} 520 -210 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 600 -210 0 0 {name=l44 lab=vdd}
N 520 -240 600 -240 {lab=xp}
N 520 -180 600 -180 {lab=vcmi}
C {lab_pin.sym} 600 -180 0 1 {name=l45 lab=vcmi}

N 300 -800 300 -640 {lab=tpp}
N 300 -640 300 -440 {lab=tpp}
N 300 -440 300 -300 {lab=tpp}
N 300 -800 420 -800 {lab=tpp}
C {lab_pin.sym} 300 -800 0 0 {name=l46 lab=tpp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -770 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -770 0 1 {name=MP1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -770 0 0 {name=l47 lab=p1}
C {lab_pin.sym} 540 -770 0 1 {name=l48 lab=p1b}
C {lab_pin.sym} 420 -770 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 500 -770 0 0 {name=l50 lab=vdd}
N 420 -800 500 -800 {lab=tpp}
N 420 -740 500 -740 {lab=vcmi}
C {lab_pin.sym} 500 -740 0 1 {name=l51 lab=vcmi}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -770 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -770 0 1 {name=MP2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -770 0 0 {name=l52 lab=p2}
C {lab_pin.sym} 780 -770 0 1 {name=l53 lab=p2b}
C {lab_pin.sym} 660 -770 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 740 -770 0 0 {name=l55 lab=vdd}
N 500 -800 660 -800 {lab=tpp}
N 660 -800 740 -800 {lab=tpp}
N 660 -740 700 -740 {lab=sump}
N 700 -740 740 -740 {lab=sump}
N 700 -740 700 -540 {lab=sump}
N 700 -540 700 -440 {lab=sump}
N 700 -540 830 -540 {lab=sump}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -540 3 0 {name=CIP[5:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 890 -540 1000 -540 {lab=outn}
C {lab_pin.sym} 1000 -540 0 1 {name=l56 lab=outn}
N 700 -440 800 -440 {lab=sump}
C {lab_pin.sym} 700 -440 0 0 {name=l57 lab=sump}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -410 0 0 {name=MN11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -410 0 1 {name=MP11 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 -410 0 0 {name=l58 lab=rsw}
C {lab_pin.sym} 920 -410 0 1 {name=l59 lab=rswb}
C {lab_pin.sym} 800 -410 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 880 -410 0 0 {name=l61 lab=vdd}
N 800 -440 880 -440 {lab=sump}
N 800 -380 880 -380 {lab=vcmi}
C {lab_pin.sym} 880 -380 0 1 {name=l62 lab=vcmi}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=MN23 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -40 0 1 {name=MP23 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l63 lab=inx}
C {lab_pin.sym} 140 -40 0 1 {name=l64 lab=inxb}
C {lab_pin.sym} 20 -40 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 100 -40 0 0 {name=l66 lab=vdd}
N 20 -70 100 -70 {lab=binp}
C {lab_pin.sym} 100 -70 0 1 {name=l67 lab=binp}
N 20 -10 100 -10 {lab=binn}
C {lab_pin.sym} 100 -10 0 1 {name=l68 lab=binn}
T {A disabled input bank shorts its bottom plates, so no pin charge enters outside step 1} -20 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -40 0 0 {name=MN24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -40 0 1 {name=MP24 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -40 0 0 {name=l69 lab=rsw}
C {lab_pin.sym} 940 -40 0 1 {name=l70 lab=rswb}
C {lab_pin.sym} 820 -40 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 900 -40 0 0 {name=l72 lab=vdd}
N 820 -70 900 -70 {lab=outp}
C {lab_pin.sym} 900 -70 0 1 {name=l73 lab=outp}
N 820 -10 900 -10 {lab=outn}
C {lab_pin.sym} 900 -10 0 1 {name=l74 lab=outn}
T {output short in reset} 780 0 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN15 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 200 0 1 {name=MP15 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l75 lab=ins}
C {lab_pin.sym} 140 200 0 1 {name=l76 lab=insb}
C {lab_pin.sym} 20 200 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 100 200 0 0 {name=l78 lab=vdd}
N 20 170 60 170 {lab=vinn}
N 60 170 100 170 {lab=vinn}
N 60 170 60 140 {lab=vinn}
C {lab_pin.sym} 60 140 0 0 {name=l79 lab=vinn}
N 20 230 60 230 {lab=binn}
N 60 230 100 230 {lab=binn}
N 60 230 60 260 {lab=binn}
N 60 260 160 260 {lab=binn}
C {lab_pin.sym} 60 260 0 0 {name=l80 lab=binn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 190 260 1 0 {name=CINN[1:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 220 260 300 260 {lab=tpn}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 400 0 0 {name=MN16 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 400 0 1 {name=MP16 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -500 400 0 0 {name=l81 lab=r1c}
C {lab_pin.sym} -340 400 0 1 {name=l82 lab=r1cb}
C {lab_pin.sym} -460 400 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -380 400 0 0 {name=l84 lab=vdd}
N -460 370 -420 370 {lab=vcm}
N -420 370 -380 370 {lab=vcm}
N -420 370 -420 340 {lab=vcm}
C {lab_pin.sym} -420 340 0 0 {name=l85 lab=vcm}
N -460 430 -420 430 {lab=br1n}
N -420 430 -380 430 {lab=br1n}
N -420 430 -420 460 {lab=br1n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 400 0 0 {name=MN17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 400 0 1 {name=MP17 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -260 400 0 0 {name=l86 lab=r1h}
C {lab_pin.sym} -100 400 0 1 {name=l87 lab=r1hb}
C {lab_pin.sym} -220 400 0 1 {name=l88 lab=vss}
C {lab_pin.sym} -140 400 0 0 {name=l89 lab=vdd}
N -220 370 -180 370 {lab=vrefn}
N -180 370 -140 370 {lab=vrefn}
N -180 370 -180 340 {lab=vrefn}
C {lab_pin.sym} -180 340 0 0 {name=l90 lab=vrefn}
N -220 430 -180 430 {lab=br1n}
N -180 430 -140 430 {lab=br1n}
N -180 430 -180 460 {lab=br1n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN18 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 400 0 1 {name=MP18 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l91 lab=r1l}
C {lab_pin.sym} 140 400 0 1 {name=l92 lab=r1lb}
C {lab_pin.sym} 20 400 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l94 lab=vdd}
N 20 370 60 370 {lab=vrefp}
N 60 370 100 370 {lab=vrefp}
N 60 370 60 340 {lab=vrefp}
C {lab_pin.sym} 60 340 0 0 {name=l95 lab=vrefp}
N 20 430 60 430 {lab=br1n}
N 60 430 100 430 {lab=br1n}
N 60 430 60 460 {lab=br1n}
N -420 460 -180 460 {lab=br1n}
N -180 460 60 460 {lab=br1n}
N 60 460 160 460 {lab=br1n}
C {lab_pin.sym} -420 460 0 0 {name=l96 lab=br1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 190 460 1 0 {name=CRN[1:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 220 460 300 460 {lab=tpn}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 600 0 0 {name=MN19 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 600 0 1 {name=MP19 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -500 600 0 0 {name=l97 lab=r2c}
C {lab_pin.sym} -340 600 0 1 {name=l98 lab=r2cb}
C {lab_pin.sym} -460 600 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -380 600 0 0 {name=l100 lab=vdd}
N -460 570 -420 570 {lab=vcm}
N -420 570 -380 570 {lab=vcm}
N -420 570 -420 540 {lab=vcm}
C {lab_pin.sym} -420 540 0 0 {name=l101 lab=vcm}
N -460 630 -420 630 {lab=bun}
N -420 630 -380 630 {lab=bun}
N -420 630 -420 660 {lab=bun}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 600 0 0 {name=MN20 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 600 0 1 {name=MP20 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -260 600 0 0 {name=l102 lab=r2h}
C {lab_pin.sym} -100 600 0 1 {name=l103 lab=r2hb}
C {lab_pin.sym} -220 600 0 1 {name=l104 lab=vss}
C {lab_pin.sym} -140 600 0 0 {name=l105 lab=vdd}
N -220 570 -180 570 {lab=vrefn}
N -180 570 -140 570 {lab=vrefn}
N -180 570 -180 540 {lab=vrefn}
C {lab_pin.sym} -180 540 0 0 {name=l106 lab=vrefn}
N -220 630 -180 630 {lab=bun}
N -180 630 -140 630 {lab=bun}
N -180 630 -180 660 {lab=bun}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN21 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 600 0 1 {name=MP21 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l107 lab=r2l}
C {lab_pin.sym} 140 600 0 1 {name=l108 lab=r2lb}
C {lab_pin.sym} 20 600 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 100 600 0 0 {name=l110 lab=vdd}
N 20 570 60 570 {lab=vrefp}
N 60 570 100 570 {lab=vrefp}
N 60 570 60 540 {lab=vrefp}
C {lab_pin.sym} 60 540 0 0 {name=l111 lab=vrefp}
N 20 630 60 630 {lab=bun}
N 60 630 100 630 {lab=bun}
N 60 630 60 660 {lab=bun}
N -420 660 -180 660 {lab=bun}
N -180 660 60 660 {lab=bun}
N 60 660 160 660 {lab=bun}
C {lab_pin.sym} -420 660 0 0 {name=l112 lab=bun}
C {sky130_fd_pr/cap_mim_m3_1.sym} 190 660 1 0 {name=CUN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 220 660 300 660 {lab=xn}
N 300 660 420 660 {lab=xn}
N 420 660 520 660 {lab=xn}
C {lab_pin.sym} 220 660 0 1 {name=l113 lab=xn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 630 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 690 0 0 {name=CSHN[1:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l114 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 690 0 0 {name=MN14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 690 0 1 {name=MP14 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 690 0 0 {name=l115 lab=p1}
C {lab_pin.sym} 640 690 0 1 {name=l116 lab=p1b}
C {lab_pin.sym} 520 690 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 600 690 0 0 {name=l118 lab=vdd}
N 520 660 600 660 {lab=xn}
N 520 720 600 720 {lab=vcmi}
C {lab_pin.sym} 600 720 0 1 {name=l119 lab=vcmi}

N 300 100 300 260 {lab=tpn}
N 300 260 300 460 {lab=tpn}
N 300 460 300 600 {lab=tpn}
N 300 100 420 100 {lab=tpn}
C {lab_pin.sym} 300 100 0 0 {name=l120 lab=tpn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 130 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 130 0 1 {name=MP12 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l121 lab=p1}
C {lab_pin.sym} 540 130 0 1 {name=l122 lab=p1b}
C {lab_pin.sym} 420 130 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 500 130 0 0 {name=l124 lab=vdd}
N 420 100 500 100 {lab=tpn}
N 420 160 500 160 {lab=vcmi}
C {lab_pin.sym} 500 160 0 1 {name=l125 lab=vcmi}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 130 0 0 {name=MN13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 130 0 1 {name=MP13 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l126 lab=p2}
C {lab_pin.sym} 780 130 0 1 {name=l127 lab=p2b}
C {lab_pin.sym} 660 130 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 740 130 0 0 {name=l129 lab=vdd}
N 500 100 660 100 {lab=tpn}
N 660 100 740 100 {lab=tpn}
N 660 160 700 160 {lab=sumn}
N 700 160 740 160 {lab=sumn}
N 700 160 700 360 {lab=sumn}
N 700 360 700 460 {lab=sumn}
N 700 360 830 360 {lab=sumn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 360 3 0 {name=CIN[5:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 890 360 1000 360 {lab=outp}
C {lab_pin.sym} 1000 360 0 1 {name=l130 lab=outp}
N 700 460 800 460 {lab=sumn}
C {lab_pin.sym} 700 460 0 0 {name=l131 lab=sumn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 490 0 0 {name=MN22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 490 0 1 {name=MP22 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 490 0 0 {name=l132 lab=rsw}
C {lab_pin.sym} 920 490 0 1 {name=l133 lab=rswb}
C {lab_pin.sym} 800 490 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 880 490 0 0 {name=l135 lab=vdd}
N 800 460 880 460 {lab=sumn}
N 800 520 880 520 {lab=vcmi}
C {lab_pin.sym} 880 520 0 1 {name=l136 lab=vcmi}
