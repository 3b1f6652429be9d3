v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -760 -680 0 0 0.4 0.4 {}
T {NON-OVERLAP CORE} -20 -200 0 0 0.4 0.4 {}
T {INPUT BANK} 1780 -200 0 0 0.4 0.4 {}
T {DAC1} 1780 500 0 0 0.4 0.4 {}
T {DAC2} 1780 1280 0 0 0.4 0.4 {}
T {RESET} 1780 1980 0 0 0.4 0.4 {}
T {p1 rises when clk is high and g2 has risen, 
that is a gap after p2d fell. p2 mirrors it.} -20 -140 0 0 0.2 0.2 {}
T {MP2-MN3: p1b carries about 45 fF 
of PMOS switch gates and wire, and 
the p1 and cclk drivers.} 180 480 0 0 0.2 0.2 {}
T {MP4, MN4: p1 carries about 30 fF of 
NMOS switch gates and wire, and 
65 fF of the lag stage's long gates.} 180 530 0 0 0.2 0.2 {}
T {MP5, MN5: comparator clock, 
about 25 fF, on its own driver 
so that its kick stays off p1.} 180 580 0 0 0.2 0.2 {}
T {Lag stage. MP6 0.42/1.5 LVT lets p1d fall 
0.6 to 1.6 ns after p1, the bottom-plate lag. 
MN6, MN7 are 0.42/8 LVT in series, so p1d 
rises 3.7 ns after p1 at ff_cold and more at 
the other corners, after the sequencer's 
levels have settled. LVT keeps the spread 
across corners low.} 840 480 0 0 0.2 0.2 {}
T {Gap stage. MP8, MP9 0.42/5 LVT in 
series set the non-overlap gap, 4.0 ns 
at ff_cold and 11.2 ns at ss_hot. 
MN9 at minimum length clears g1 at once.} 1280 480 0 0 0.2 0.2 {}
T {MP13 as MP6. MN13 at minimum length, 
so p2d rises with p2. s1 and s2 are p1d 
and p2d inverted, so the OAI gates and 
inx use them with no extra inverter.} 840 1180 0 0 0.2 0.2 {}
T {ins = p1d and inen. inen changes about 2 ns after p1 rises, 
ahead of p1d, so the bank never samples on a stale level. 
inx = p2d or not inen: a disabled bank keeps its bottom plates 
shorted in both phases. Output stages drive two switches, 
about 15 fF on the NMOS side and 25 fF on the PMOS side.} 1780 -140 0 0 0.2 0.2 {}
T {r1c = p1d or (p2d and not dac1en), an OAI on s1 and s2. 
r1h and r1l: p2d, dac1en and the decision.} 1780 550 0 0 0.2 0.2 {}
T {sel = dac2pol in the test mode, d otherwise, 
through two transmission gates. dac2pol is 
only high with dac2fix, so the mux never 
shorts two driven levels for long.} 2440 1980 0 0 0.2 0.2 {}
T {The reset switches follow rst in both phases.} 1780 2040 0 0 0.2 0.2 {}
C {iopin.sym} -760 -620 0 1 {name=p1 lab=vdd}
C {iopin.sym} -760 -600 0 1 {name=p2 lab=vss}
C {ipin.sym} -760 -560 0 0 {name=p3 lab=clk}
C {ipin.sym} -760 -540 0 0 {name=p4 lab=d}
C {ipin.sym} -760 -520 0 0 {name=p5 lab=db}
C {ipin.sym} -760 -500 0 0 {name=p6 lab=inen}
C {ipin.sym} -760 -480 0 0 {name=p7 lab=dac1en}
C {ipin.sym} -760 -460 0 0 {name=p8 lab=dac2en}
C {ipin.sym} -760 -440 0 0 {name=p9 lab=dac2fix}
C {ipin.sym} -760 -420 0 0 {name=p10 lab=dac2pol}
C {ipin.sym} -760 -400 0 0 {name=p11 lab=rst}
C {opin.sym} -560 -620 0 0 {name=p12 lab=p1}
C {opin.sym} -560 -600 0 0 {name=p13 lab=p1b}
C {opin.sym} -560 -580 0 0 {name=p14 lab=p2}
C {opin.sym} -560 -560 0 0 {name=p15 lab=p2b}
C {opin.sym} -560 -540 0 0 {name=p16 lab=p1d}
C {opin.sym} -560 -520 0 0 {name=p17 lab=p2d}
C {opin.sym} -560 -500 0 0 {name=p18 lab=ins}
C {opin.sym} -560 -480 0 0 {name=p19 lab=insb}
C {opin.sym} -560 -460 0 0 {name=p20 lab=inx}
C {opin.sym} -560 -440 0 0 {name=p21 lab=inxb}
C {opin.sym} -560 -420 0 0 {name=p22 lab=r1c}
C {opin.sym} -560 -400 0 0 {name=p23 lab=r1cb}
C {opin.sym} -560 -380 0 0 {name=p24 lab=r1h}
C {opin.sym} -560 -360 0 0 {name=p25 lab=r1hb}
C {opin.sym} -560 -340 0 0 {name=p26 lab=r1l}
C {opin.sym} -560 -320 0 0 {name=p27 lab=r1lb}
C {opin.sym} -560 -300 0 0 {name=p28 lab=r2c}
C {opin.sym} -560 -280 0 0 {name=p29 lab=r2cb}
C {opin.sym} -560 -260 0 0 {name=p30 lab=r2h}
C {opin.sym} -560 -240 0 0 {name=p31 lab=r2hb}
C {opin.sym} -560 -220 0 0 {name=p32 lab=r2l}
C {opin.sym} -560 -200 0 0 {name=p33 lab=r2lb}
C {opin.sym} -560 -180 0 0 {name=p34 lab=rsw}
C {opin.sym} -560 -160 0 0 {name=p35 lab=rswb}
C {opin.sym} -560 -140 0 0 {name=p36 lab=cclk}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -20 -60 20 -60 {lab=vdd}
N 20 -60 240 -60 {lab=vdd}
N 240 -60 460 -60 {lab=vdd}
N 460 -60 680 -60 {lab=vdd}
N 680 -60 900 -60 {lab=vdd}
N 900 -60 1120 -60 {lab=vdd}
N 1120 -60 1340 -60 {lab=vdd}
N 20 -60 20 -30 {lab=vdd}
N 240 -60 240 -30 {lab=vdd}
N 460 -60 460 -30 {lab=vdd}
N 680 -60 680 -30 {lab=vdd}
N 900 -60 900 -30 {lab=vdd}
N 1120 -60 1120 -30 {lab=vdd}
N 1340 -60 1340 -30 {lab=vdd}
N -20 460 20 460 {lab=vss}
N 20 460 240 460 {lab=vss}
N 240 460 460 460 {lab=vss}
N 460 460 680 460 {lab=vss}
N 680 460 900 460 {lab=vss}
N 900 460 1120 460 {lab=vss}
N 1120 460 1340 460 {lab=vss}
N 20 330 20 460 {lab=vss}
N 240 430 240 460 {lab=vss}
N 460 330 460 460 {lab=vss}
N 680 330 680 460 {lab=vss}
N 900 430 900 460 {lab=vss}
N 1120 330 1120 460 {lab=vss}
N 1340 330 1340 460 {lab=vss}
N -80 150 -60 150 {lab=clk}
N -60 0 -60 150 {lab=clk}
N -60 150 -60 300 {lab=clk}
N -60 0 -20 0 {lab=clk}
N -60 300 -20 300 {lab=clk}
N 20 30 20 150 {lab=ckb}
N 20 150 20 270 {lab=ckb}
N 20 150 80 150 {lab=ckb}
N 240 30 380 30 {lab=p1b}
N 380 0 380 30 {lab=p1b}
N 380 30 380 150 {lab=p1b}
N 380 150 380 300 {lab=p1b}
N 380 0 420 0 {lab=p1b}
N 380 300 420 300 {lab=p1b}
N 240 130 240 150 {lab=p1b}
N 240 150 240 270 {lab=p1b}
N 240 150 330 150 {lab=p1b}
N 330 150 380 150 {lab=p1b}
N 240 330 240 370 {lab=c1}
N 460 30 460 150 {lab=p1}
N 460 150 460 270 {lab=p1}
N 460 150 520 150 {lab=p1}
N 600 0 640 0 {lab=p1b}
N 600 0 600 200 {lab=p1b}
N 600 200 600 300 {lab=p1b}
N 600 300 640 300 {lab=p1b}
N 680 30 680 150 {lab=cclk}
N 680 150 680 270 {lab=cclk}
N 680 150 740 150 {lab=cclk}
N 820 0 860 0 {lab=p1}
N 820 0 820 200 {lab=p1}
N 820 200 820 300 {lab=p1}
N 820 300 860 300 {lab=p1}
N 820 300 820 400 {lab=p1}
N 820 400 860 400 {lab=p1}
N 900 30 900 150 {lab=s1}
N 900 150 900 270 {lab=s1}
N 900 150 970 150 {lab=s1}
N 970 150 1040 150 {lab=s1}
N 1040 0 1080 0 {lab=s1}
N 1040 0 1040 150 {lab=s1}
N 1040 150 1040 300 {lab=s1}
N 1040 300 1080 300 {lab=s1}
N 900 330 900 370 {lab=lag1}
N 1120 30 1120 150 {lab=p1d}
N 1120 150 1120 270 {lab=p1d}
N 1120 150 1190 150 {lab=p1d}
N 1190 150 1260 150 {lab=p1d}
N 1260 0 1300 0 {lab=p1d}
N 1260 0 1260 100 {lab=p1d}
N 1260 100 1300 100 {lab=p1d}
N 1260 100 1260 150 {lab=p1d}
N 1260 150 1260 300 {lab=p1d}
N 1260 300 1300 300 {lab=p1d}
N 1340 30 1340 70 {lab=gap1}
N 1340 130 1340 150 {lab=g1}
N 1340 150 1340 270 {lab=g1}
N 1340 150 1380 150 {lab=g1}
N 160 640 240 640 {lab=vdd}
N 240 640 460 640 {lab=vdd}
N 460 640 900 640 {lab=vdd}
N 900 640 1120 640 {lab=vdd}
N 1120 640 1340 640 {lab=vdd}
N 240 640 240 670 {lab=vdd}
N 460 640 460 670 {lab=vdd}
N 900 640 900 670 {lab=vdd}
N 1120 640 1120 670 {lab=vdd}
N 1340 640 1340 670 {lab=vdd}
N 160 1160 240 1160 {lab=vss}
N 240 1160 460 1160 {lab=vss}
N 460 1160 900 1160 {lab=vss}
N 900 1160 1120 1160 {lab=vss}
N 1120 1160 1340 1160 {lab=vss}
N 240 1130 240 1160 {lab=vss}
N 460 1030 460 1160 {lab=vss}
N 900 1030 900 1160 {lab=vss}
N 1120 1030 1120 1160 {lab=vss}
N 1340 1030 1340 1160 {lab=vss}
N 240 730 380 730 {lab=p2b}
N 380 700 380 730 {lab=p2b}
N 380 730 380 850 {lab=p2b}
N 380 850 380 1000 {lab=p2b}
N 380 700 420 700 {lab=p2b}
N 380 1000 420 1000 {lab=p2b}
N 240 830 240 850 {lab=p2b}
N 240 850 240 970 {lab=p2b}
N 240 850 330 850 {lab=p2b}
N 330 850 380 850 {lab=p2b}
N 240 1030 240 1070 {lab=c2}
N 460 730 460 850 {lab=p2}
N 460 850 460 970 {lab=p2}
N 460 850 640 850 {lab=p2}
N 640 850 820 850 {lab=p2}
N 820 700 860 700 {lab=p2}
N 820 700 820 850 {lab=p2}
N 820 850 820 1000 {lab=p2}
N 820 1000 860 1000 {lab=p2}
N 900 730 900 850 {lab=s2}
N 900 850 900 970 {lab=s2}
N 900 850 970 850 {lab=s2}
N 970 850 1040 850 {lab=s2}
N 1040 700 1080 700 {lab=s2}
N 1040 700 1040 850 {lab=s2}
N 1040 850 1040 1000 {lab=s2}
N 1040 1000 1080 1000 {lab=s2}
N 1120 730 1120 850 {lab=p2d}
N 1120 850 1120 970 {lab=p2d}
N 1120 850 1190 850 {lab=p2d}
N 1190 850 1260 850 {lab=p2d}
N 1260 700 1300 700 {lab=p2d}
N 1260 700 1260 800 {lab=p2d}
N 1260 800 1300 800 {lab=p2d}
N 1260 800 1260 850 {lab=p2d}
N 1260 850 1260 1000 {lab=p2d}
N 1260 1000 1300 1000 {lab=p2d}
N 1340 730 1340 770 {lab=gap2}
N 1340 830 1340 850 {lab=g2}
N 1340 850 1340 970 {lab=g2}
N 1340 850 1380 850 {lab=g2}
C {lab_pin.sym} -80 150 0 0 {name=l1g lab=clk}
C {lab_pin.sym} -20 -60 0 0 {name=l1s lab=vdd}
C {lab_pin.sym} 80 150 0 1 {name=l1d lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 460 0 0 {name=l2s lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 0 0 0 {name=l3g lab=clk}
C {lab_pin.sym} 330 150 1 0 {name=l3d lab=p1b}
C {lab_pin.sym} 240 0 0 1 {name=l3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 100 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 100 0 0 {name=l4g lab=g2}
C {lab_pin.sym} 240 70 0 1 {name=l4s lab=vdd}
C {lab_pin.sym} 240 100 0 1 {name=l4b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 300 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 300 0 0 {name=l5g lab=clk}
C {lab_pin.sym} 240 330 0 1 {name=l5s lab=c1}
C {lab_pin.sym} 240 300 0 1 {name=l5b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 400 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 400 0 0 {name=l6g lab=g2}
C {lab_pin.sym} 240 400 0 1 {name=l6b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 150 0 1 {name=l7d lab=p1}
C {lab_pin.sym} 460 0 0 1 {name=l7b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 300 0 1 {name=l8b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 200 0 0 {name=l9g lab=p1b}
C {lab_pin.sym} 740 150 0 1 {name=l9d lab=cclk}
C {lab_pin.sym} 680 0 0 1 {name=l9b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 300 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 300 0 1 {name=l10b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 0 0 0 {name=MP6 L=1.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 200 0 0 {name=l11g lab=p1}
C {lab_pin.sym} 970 150 1 0 {name=l11d lab=s1}
C {lab_pin.sym} 900 0 0 1 {name=l11b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 300 0 0 {name=MN6 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 330 0 1 {name=l12s lab=lag1}
C {lab_pin.sym} 900 300 0 1 {name=l12b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 400 0 0 {name=MN7 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 400 0 1 {name=l13b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1190 150 1 0 {name=l14d lab=p1d}
C {lab_pin.sym} 1120 0 0 1 {name=l14b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 300 0 1 {name=l15b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=MP8 L=5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l16d lab=gap1}
C {lab_pin.sym} 1340 0 0 1 {name=l16b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 100 0 0 {name=MP9 L=5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 150 0 1 {name=l17d lab=g1}
C {lab_pin.sym} 1340 100 0 1 {name=l17b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 300 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 300 0 1 {name=l18b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 700 0 0 {name=MP10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 700 0 0 {name=l19g lab=ckb}
C {lab_pin.sym} 160 640 0 0 {name=l19s lab=vdd}
C {lab_pin.sym} 330 850 1 0 {name=l19d lab=p2b}
C {lab_pin.sym} 240 700 0 1 {name=l19b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 800 0 0 {name=MP11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 800 0 0 {name=l20g lab=g1}
C {lab_pin.sym} 240 770 0 1 {name=l20s lab=vdd}
C {lab_pin.sym} 240 800 0 1 {name=l20b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 1000 0 0 {name=MN10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1000 0 0 {name=l21g lab=ckb}
C {lab_pin.sym} 240 1030 0 1 {name=l21s lab=c2}
C {lab_pin.sym} 240 1000 0 1 {name=l21b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 1100 0 0 {name=MN11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 1100 0 0 {name=l22g lab=g1}
C {lab_pin.sym} 160 1160 0 0 {name=l22s lab=vss}
C {lab_pin.sym} 240 1100 0 1 {name=l22b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 700 0 0 {name=MP12 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 850 1 0 {name=l23d lab=p2}
C {lab_pin.sym} 460 700 0 1 {name=l23b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 1000 0 0 {name=MN12 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1000 0 1 {name=l24b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 700 0 0 {name=MP13 L=1.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 850 1 0 {name=l25d lab=s2}
C {lab_pin.sym} 900 700 0 1 {name=l25b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1000 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1000 0 1 {name=l26b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MP14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1190 850 1 0 {name=l28d lab=p2d}
C {lab_pin.sym} 1120 700 0 1 {name=l28b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MN15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1000 0 1 {name=l29b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 700 0 0 {name=MP15 L=5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 730 0 1 {name=l30d lab=gap2}
C {lab_pin.sym} 1340 700 0 1 {name=l30b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 800 0 0 {name=MP16 L=5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 850 0 1 {name=l31d lab=g2}
C {lab_pin.sym} 1340 800 0 1 {name=l31b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1000 0 0 {name=MN16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 1000 0 1 {name=l32b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1740 -60 1820 -60 {lab=vdd}
N 1820 -60 2040 -60 {lab=vdd}
N 2040 -60 2180 -60 {lab=vdd}
N 2180 -60 2260 -60 {lab=vdd}
N 2260 -60 2480 -60 {lab=vdd}
N 2480 -60 2540 -60 {lab=vdd}
N 1820 -60 1820 -30 {lab=vdd}
N 2040 -60 2040 -30 {lab=vdd}
N 2260 -60 2260 -30 {lab=vdd}
N 2480 -60 2480 -30 {lab=vdd}
N 1740 -60 1740 50 {lab=vdd}
N 1740 50 1820 50 {lab=vdd}
N 1820 50 1820 70 {lab=vdd}
N 2180 -60 2180 50 {lab=vdd}
N 2180 50 2260 50 {lab=vdd}
N 2260 50 2260 70 {lab=vdd}
N 1820 460 2040 460 {lab=vss}
N 2040 460 2260 460 {lab=vss}
N 2260 460 2480 460 {lab=vss}
N 2480 460 2540 460 {lab=vss}
N 1820 430 1820 460 {lab=vss}
N 2040 330 2040 460 {lab=vss}
N 2260 430 2260 460 {lab=vss}
N 2480 330 2480 460 {lab=vss}
N 1820 30 1920 30 {lab=insb}
N 1920 30 1920 200 {lab=insb}
N 1820 130 1820 200 {lab=insb}
N 1820 200 1820 270 {lab=insb}
N 1820 200 1870 200 {lab=insb}
N 1870 200 1920 200 {lab=insb}
N 1920 200 1960 200 {lab=insb}
N 1960 0 1960 200 {lab=insb}
N 1960 200 1960 300 {lab=insb}
N 1960 0 2000 0 {lab=insb}
N 1960 300 2000 300 {lab=insb}
N 1820 330 1820 350 {lab=kins}
N 1820 350 1820 370 {lab=kins}
N 2040 30 2040 150 {lab=ins}
N 2040 150 2040 270 {lab=ins}
N 2260 30 2360 30 {lab=inx}
N 2360 30 2360 200 {lab=inx}
N 2260 130 2260 200 {lab=inx}
N 2260 200 2260 270 {lab=inx}
N 2260 200 2310 200 {lab=inx}
N 2310 200 2360 200 {lab=inx}
N 2360 200 2400 200 {lab=inx}
N 2400 0 2400 200 {lab=inx}
N 2400 200 2400 300 {lab=inx}
N 2400 0 2440 0 {lab=inx}
N 2400 300 2440 300 {lab=inx}
N 2260 330 2260 350 {lab=kinx}
N 2260 350 2260 370 {lab=kinx}
N 2480 30 2480 150 {lab=inxb}
N 2480 150 2480 270 {lab=inxb}
N 1820 620 2040 620 {lab=vdd}
N 2040 620 2260 620 {lab=vdd}
N 2260 620 2360 620 {lab=vdd}
N 2360 620 2480 620 {lab=vdd}
N 2480 620 2920 620 {lab=vdd}
N 2920 620 3020 620 {lab=vdd}
N 3020 620 3140 620 {lab=vdd}
N 3140 620 3580 620 {lab=vdd}
N 3580 620 3620 620 {lab=vdd}
N 1820 620 1820 670 {lab=vdd}
N 2040 620 2040 670 {lab=vdd}
N 2260 620 2260 670 {lab=vdd}
N 2480 620 2480 670 {lab=vdd}
N 2920 620 2920 670 {lab=vdd}
N 3140 620 3140 670 {lab=vdd}
N 3580 620 3580 670 {lab=vdd}
N 2360 620 2360 750 {lab=vdd}
N 2360 750 2360 850 {lab=vdd}
N 2360 750 2480 750 {lab=vdd}
N 2480 750 2480 770 {lab=vdd}
N 2360 850 2480 850 {lab=vdd}
N 2480 850 2480 870 {lab=vdd}
N 3020 620 3020 750 {lab=vdd}
N 3020 750 3020 850 {lab=vdd}
N 3020 750 3140 750 {lab=vdd}
N 3140 750 3140 770 {lab=vdd}
N 3020 850 3140 850 {lab=vdd}
N 3140 850 3140 870 {lab=vdd}
N 1820 1260 2260 1260 {lab=vss}
N 2260 1260 2700 1260 {lab=vss}
N 2700 1260 2920 1260 {lab=vss}
N 2920 1260 3360 1260 {lab=vss}
N 3360 1260 3580 1260 {lab=vss}
N 3580 1260 3620 1260 {lab=vss}
N 1820 1130 1820 1260 {lab=vss}
N 2260 1030 2260 1260 {lab=vss}
N 2700 1230 2700 1260 {lab=vss}
N 2920 1030 2920 1260 {lab=vss}
N 3360 1230 3360 1260 {lab=vss}
N 3580 1030 3580 1260 {lab=vss}
N 1820 730 1820 750 {lab=jr1c}
N 1820 750 1820 770 {lab=jr1c}
N 1820 830 1820 900 {lab=r1c}
N 1820 900 1820 970 {lab=r1c}
N 1820 900 1930 900 {lab=r1c}
N 1930 900 2040 900 {lab=r1c}
N 2040 730 2040 900 {lab=r1c}
N 2040 900 2040 970 {lab=r1c}
N 2040 900 2180 900 {lab=r1c}
N 2180 700 2180 900 {lab=r1c}
N 2180 900 2180 1000 {lab=r1c}
N 2180 700 2220 700 {lab=r1c}
N 2180 1000 2220 1000 {lab=r1c}
N 1820 1030 1820 1050 {lab=kr1c}
N 1820 1050 1820 1070 {lab=kr1c}
N 1820 1050 1930 1050 {lab=kr1c}
N 1930 1050 2040 1050 {lab=kr1c}
N 2040 1030 2040 1050 {lab=kr1c}
N 2260 730 2260 850 {lab=r1cb}
N 2260 850 2260 970 {lab=r1cb}
N 2480 730 2580 730 {lab=r1hb}
N 2480 830 2580 830 {lab=r1hb}
N 2480 930 2580 930 {lab=r1hb}
N 2580 730 2580 830 {lab=r1hb}
N 2580 830 2580 930 {lab=r1hb}
N 2580 930 2580 950 {lab=r1hb}
N 2580 950 2700 950 {lab=r1hb}
N 2700 950 2700 970 {lab=r1hb}
N 2700 950 2840 950 {lab=r1hb}
N 2840 700 2840 950 {lab=r1hb}
N 2840 950 2840 1000 {lab=r1hb}
N 2840 700 2880 700 {lab=r1hb}
N 2840 1000 2880 1000 {lab=r1hb}
N 2700 1030 2700 1050 {lab=ar1h}
N 2700 1050 2700 1070 {lab=ar1h}
N 2700 1130 2700 1150 {lab=br1h}
N 2700 1150 2700 1170 {lab=br1h}
N 2920 730 2920 850 {lab=r1h}
N 2920 850 2920 970 {lab=r1h}
N 3140 730 3240 730 {lab=r1lb}
N 3140 830 3240 830 {lab=r1lb}
N 3140 930 3240 930 {lab=r1lb}
N 3240 730 3240 830 {lab=r1lb}
N 3240 830 3240 930 {lab=r1lb}
N 3240 930 3240 950 {lab=r1lb}
N 3240 950 3360 950 {lab=r1lb}
N 3360 950 3360 970 {lab=r1lb}
N 3360 950 3500 950 {lab=r1lb}
N 3500 700 3500 950 {lab=r1lb}
N 3500 950 3500 1000 {lab=r1lb}
N 3500 700 3540 700 {lab=r1lb}
N 3500 1000 3540 1000 {lab=r1lb}
N 3360 1030 3360 1050 {lab=ar1l}
N 3360 1050 3360 1070 {lab=ar1l}
N 3360 1130 3360 1150 {lab=br1l}
N 3360 1150 3360 1170 {lab=br1l}
N 3580 730 3580 850 {lab=r1l}
N 3580 850 3580 970 {lab=r1l}
C {lab_pin.sym} 1780 0 0 0 {name=l33g lab=p1d}
C {lab_pin.sym} 2540 -60 0 1 {name=l33s lab=vdd}
C {lab_pin.sym} 1870 200 3 0 {name=l33d lab=insb}
C {lab_pin.sym} 1820 0 0 1 {name=l33b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MP18 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l34g lab=inen}
C {lab_pin.sym} 1820 100 0 1 {name=l34b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MN17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l35g lab=p1d}
C {lab_pin.sym} 1820 350 0 1 {name=l35s lab=kins}
C {lab_pin.sym} 1820 300 0 1 {name=l35b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MN18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l36g lab=inen}
C {lab_pin.sym} 2540 460 0 1 {name=l36s lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l36b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=MP19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 150 0 1 {name=l37d lab=ins}
C {lab_pin.sym} 2040 0 0 1 {name=l37b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 300 0 0 {name=MN19 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 300 0 1 {name=l38b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MP20 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 0 0 0 {name=l39g lab=s2}
C {lab_pin.sym} 2310 200 3 0 {name=l39d lab=inx}
C {lab_pin.sym} 2260 0 0 1 {name=l39b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 100 0 0 {name=MP21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 100 0 0 {name=l40g lab=inen}
C {lab_pin.sym} 2260 100 0 1 {name=l40b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=MN20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 300 0 0 {name=l41g lab=s2}
C {lab_pin.sym} 2260 350 0 1 {name=l41s lab=kinx}
C {lab_pin.sym} 2260 300 0 1 {name=l41b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 400 0 0 {name=MN21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 400 0 0 {name=l42g lab=inen}
C {lab_pin.sym} 2260 400 0 1 {name=l42b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 0 0 0 {name=MP22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 150 0 1 {name=l43d lab=inxb}
C {lab_pin.sym} 2480 0 0 1 {name=l43b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 300 0 0 {name=MN22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 300 0 1 {name=l44b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MP23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 700 0 0 {name=l45g lab=dac1en}
C {lab_pin.sym} 3620 620 0 1 {name=l45s lab=vdd}
C {lab_pin.sym} 1820 750 0 1 {name=l45d lab=jr1c}
C {lab_pin.sym} 1820 700 0 1 {name=l45b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MP24 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l46g lab=s2}
C {lab_pin.sym} 1930 900 3 0 {name=l46d lab=r1c}
C {lab_pin.sym} 1820 800 0 1 {name=l46b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 700 0 0 {name=MP25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 700 0 0 {name=l47g lab=s1}
C {lab_pin.sym} 2040 700 0 1 {name=l47b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MN23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l48g lab=s2}
C {lab_pin.sym} 1930 1050 3 0 {name=l48s lab=kr1c}
C {lab_pin.sym} 1820 1000 0 1 {name=l48b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1000 0 0 {name=MN24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1000 0 0 {name=l49g lab=dac1en}
C {lab_pin.sym} 2040 1000 0 1 {name=l49b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MN25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1100 0 0 {name=l50g lab=s1}
C {lab_pin.sym} 3620 1260 0 1 {name=l50s lab=vss}
C {lab_pin.sym} 1820 1100 0 1 {name=l50b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 700 0 0 {name=MP26 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 850 0 1 {name=l51d lab=r1cb}
C {lab_pin.sym} 2260 700 0 1 {name=l51b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1000 0 0 {name=MN26 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1000 0 1 {name=l52b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 700 0 0 {name=MP27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 700 0 0 {name=l53g lab=p2d}
C {lab_pin.sym} 2580 730 0 1 {name=l53d lab=r1hb}
C {lab_pin.sym} 2480 700 0 1 {name=l53b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2460 800 0 0 {name=MP28 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 800 0 0 {name=l54g lab=dac1en}
C {lab_pin.sym} 2480 800 0 1 {name=l54b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2460 900 0 0 {name=MP29 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 900 0 0 {name=l55g lab=d}
C {lab_pin.sym} 2480 900 0 1 {name=l55b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2680 1000 0 0 {name=MN27 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1000 0 0 {name=l56g lab=p2d}
C {lab_pin.sym} 2700 1050 0 1 {name=l56s lab=ar1h}
C {lab_pin.sym} 2700 1000 0 1 {name=l56b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2680 1100 0 0 {name=MN28 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1100 0 0 {name=l57g lab=dac1en}
C {lab_pin.sym} 2700 1150 0 1 {name=l57s lab=br1h}
C {lab_pin.sym} 2700 1100 0 1 {name=l57b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2680 1200 0 0 {name=MN29 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1200 0 0 {name=l58g lab=d}
C {lab_pin.sym} 2700 1200 0 1 {name=l58b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 700 0 0 {name=MP30 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 850 0 1 {name=l59d lab=r1h}
C {lab_pin.sym} 2920 700 0 1 {name=l59b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1000 0 0 {name=MN30 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1000 0 1 {name=l60b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 700 0 0 {name=MP31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 700 0 0 {name=l61g lab=p2d}
C {lab_pin.sym} 3240 730 0 1 {name=l61d lab=r1lb}
C {lab_pin.sym} 3140 700 0 1 {name=l61b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3120 800 0 0 {name=MP32 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 800 0 0 {name=l62g lab=dac1en}
C {lab_pin.sym} 3140 800 0 1 {name=l62b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3120 900 0 0 {name=MP33 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 900 0 0 {name=l63g lab=db}
C {lab_pin.sym} 3140 900 0 1 {name=l63b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3340 1000 0 0 {name=MN31 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1000 0 0 {name=l64g lab=p2d}
C {lab_pin.sym} 3360 1050 0 1 {name=l64s lab=ar1l}
C {lab_pin.sym} 3360 1000 0 1 {name=l64b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3340 1100 0 0 {name=MN32 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1100 0 0 {name=l65g lab=dac1en}
C {lab_pin.sym} 3360 1150 0 1 {name=l65s lab=br1l}
C {lab_pin.sym} 3360 1100 0 1 {name=l65b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3340 1200 0 0 {name=MN33 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1200 0 0 {name=l66g lab=db}
C {lab_pin.sym} 3360 1200 0 1 {name=l66b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3560 700 0 0 {name=MP34 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 850 0 1 {name=l67d lab=r1l}
C {lab_pin.sym} 3580 700 0 1 {name=l67b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3560 1000 0 0 {name=MN34 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1000 0 1 {name=l68b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MP35 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1760 1340 1820 1340 {lab=vdd}
N 1820 1340 2040 1340 {lab=vdd}
N 2040 1340 2260 1340 {lab=vdd}
N 2260 1340 2480 1340 {lab=vdd}
N 2480 1340 2920 1340 {lab=vdd}
N 2920 1340 3140 1340 {lab=vdd}
N 3140 1340 3240 1340 {lab=vdd}
N 3240 1340 3580 1340 {lab=vdd}
N 3580 1340 3800 1340 {lab=vdd}
N 3800 1340 3900 1340 {lab=vdd}
N 3900 1340 4240 1340 {lab=vdd}
N 1820 1340 1820 1370 {lab=vdd}
N 2040 1340 2040 1370 {lab=vdd}
N 2260 1340 2260 1370 {lab=vdd}
N 2480 1340 2480 1370 {lab=vdd}
N 2920 1340 2920 1370 {lab=vdd}
N 3140 1340 3140 1370 {lab=vdd}
N 3240 1340 3240 1470 {lab=vdd}
N 3240 1470 3240 1570 {lab=vdd}
N 3140 1470 3240 1470 {lab=vdd}
N 3140 1570 3240 1570 {lab=vdd}
N 3580 1340 3580 1370 {lab=vdd}
N 3800 1340 3800 1370 {lab=vdd}
N 3900 1340 3900 1470 {lab=vdd}
N 3900 1470 3900 1570 {lab=vdd}
N 3800 1470 3900 1470 {lab=vdd}
N 3800 1570 3900 1570 {lab=vdd}
N 4240 1340 4240 1370 {lab=vdd}
N 1760 1960 1820 1960 {lab=vss}
N 1820 1960 2260 1960 {lab=vss}
N 2260 1960 2480 1960 {lab=vss}
N 2480 1960 2920 1960 {lab=vss}
N 2920 1960 3360 1960 {lab=vss}
N 3360 1960 3580 1960 {lab=vss}
N 3580 1960 4020 1960 {lab=vss}
N 4020 1960 4240 1960 {lab=vss}
N 1820 1830 1820 1960 {lab=vss}
N 2260 1730 2260 1960 {lab=vss}
N 2480 1730 2480 1960 {lab=vss}
N 2920 1730 2920 1960 {lab=vss}
N 3360 1930 3360 1960 {lab=vss}
N 3580 1730 3580 1960 {lab=vss}
N 4020 1930 4020 1960 {lab=vss}
N 4240 1730 4240 1960 {lab=vss}
N 1820 1430 1820 1450 {lab=jr2c}
N 1820 1450 1820 1470 {lab=jr2c}
N 1820 1530 1820 1600 {lab=r2c}
N 1820 1600 1820 1670 {lab=r2c}
N 1820 1600 2040 1600 {lab=r2c}
N 2040 1430 2040 1550 {lab=r2c}
N 2040 1550 2040 1600 {lab=r2c}
N 2040 1600 2040 1670 {lab=r2c}
N 2040 1550 2110 1550 {lab=r2c}
N 2110 1550 2180 1550 {lab=r2c}
N 2180 1400 2180 1550 {lab=r2c}
N 2180 1550 2180 1700 {lab=r2c}
N 2180 1400 2220 1400 {lab=r2c}
N 2180 1700 2220 1700 {lab=r2c}
N 1820 1730 1820 1750 {lab=kr2c}
N 1820 1750 1820 1770 {lab=kr2c}
N 1820 1750 1930 1750 {lab=kr2c}
N 1930 1750 2040 1750 {lab=kr2c}
N 2040 1730 2040 1750 {lab=kr2c}
N 2260 1430 2260 1550 {lab=r2cb}
N 2260 1550 2260 1670 {lab=r2cb}
N 2260 1550 2340 1550 {lab=r2cb}
N 2480 1430 2480 1550 {lab=fixb}
N 2480 1550 2480 1670 {lab=fixb}
N 2480 1550 2520 1550 {lab=fixb}
N 2520 1550 2570 1550 {lab=fixb}
N 2570 1400 2570 1550 {lab=fixb}
N 2570 1550 2570 1800 {lab=fixb}
N 2570 1400 2660 1400 {lab=fixb}
N 2570 1800 2660 1800 {lab=fixb}
N 2700 1430 2840 1430 {lab=sel}
N 2700 1530 2840 1530 {lab=sel}
N 2700 1670 2840 1670 {lab=sel}
N 2700 1770 2840 1770 {lab=sel}
N 2840 1400 2840 1430 {lab=sel}
N 2840 1430 2840 1530 {lab=sel}
N 2840 1530 2840 1600 {lab=sel}
N 2840 1600 2840 1670 {lab=sel}
N 2840 1670 2840 1700 {lab=sel}
N 2840 1700 2840 1770 {lab=sel}
N 2840 1400 2880 1400 {lab=sel}
N 2840 1700 2880 1700 {lab=sel}
N 2920 1430 2920 1550 {lab=selb}
N 2920 1550 2920 1670 {lab=selb}
N 2920 1550 3000 1550 {lab=selb}
N 3140 1430 3360 1430 {lab=r2hb}
N 3140 1530 3360 1530 {lab=r2hb}
N 3140 1630 3360 1630 {lab=r2hb}
N 3360 1430 3360 1530 {lab=r2hb}
N 3360 1530 3360 1630 {lab=r2hb}
N 3360 1630 3360 1650 {lab=r2hb}
N 3360 1650 3360 1670 {lab=r2hb}
N 3360 1650 3430 1650 {lab=r2hb}
N 3430 1650 3500 1650 {lab=r2hb}
N 3500 1400 3500 1650 {lab=r2hb}
N 3500 1650 3500 1700 {lab=r2hb}
N 3500 1400 3540 1400 {lab=r2hb}
N 3500 1700 3540 1700 {lab=r2hb}
N 3360 1730 3360 1750 {lab=ar2h}
N 3360 1750 3360 1770 {lab=ar2h}
N 3360 1830 3360 1850 {lab=br2h}
N 3360 1850 3360 1870 {lab=br2h}
N 3580 1430 3580 1550 {lab=r2h}
N 3580 1550 3580 1670 {lab=r2h}
N 3580 1550 3660 1550 {lab=r2h}
N 3800 1430 4020 1430 {lab=r2lb}
N 3800 1530 4020 1530 {lab=r2lb}
N 3800 1630 4020 1630 {lab=r2lb}
N 4020 1430 4020 1530 {lab=r2lb}
N 4020 1530 4020 1630 {lab=r2lb}
N 4020 1630 4020 1650 {lab=r2lb}
N 4020 1650 4020 1670 {lab=r2lb}
N 4020 1650 4090 1650 {lab=r2lb}
N 4090 1650 4160 1650 {lab=r2lb}
N 4160 1400 4160 1650 {lab=r2lb}
N 4160 1650 4160 1700 {lab=r2lb}
N 4160 1400 4200 1400 {lab=r2lb}
N 4160 1700 4200 1700 {lab=r2lb}
N 4020 1730 4020 1750 {lab=ar2l}
N 4020 1750 4020 1770 {lab=ar2l}
N 4020 1830 4020 1850 {lab=br2l}
N 4020 1850 4020 1870 {lab=br2l}
N 4240 1430 4240 1550 {lab=r2l}
N 4240 1550 4240 1670 {lab=r2l}
N 4240 1550 4300 1550 {lab=r2l}
N 1780 2060 1820 2060 {lab=vdd}
N 1820 2060 2040 2060 {lab=vdd}
N 1820 2060 1820 2070 {lab=vdd}
N 2040 2060 2040 2070 {lab=vdd}
N 1780 2460 1820 2460 {lab=vss}
N 1820 2460 2040 2460 {lab=vss}
N 1820 2430 1820 2460 {lab=vss}
N 2040 2430 2040 2460 {lab=vss}
N 1760 2100 1760 2250 {lab=rst}
N 1760 2250 1760 2400 {lab=rst}
N 1760 2100 1780 2100 {lab=rst}
N 1760 2400 1780 2400 {lab=rst}
N 1820 2130 1820 2250 {lab=rswb}
N 1820 2250 1820 2370 {lab=rswb}
N 1820 2250 1890 2250 {lab=rswb}
N 1890 2250 1960 2250 {lab=rswb}
N 1960 2100 1960 2250 {lab=rswb}
N 1960 2250 1960 2400 {lab=rswb}
N 1960 2100 2000 2100 {lab=rswb}
N 1960 2400 2000 2400 {lab=rswb}
N 2040 2130 2040 2250 {lab=rsw}
N 2040 2250 2040 2370 {lab=rsw}
N 2040 2250 2100 2250 {lab=rsw}
C {lab_pin.sym} 1780 1400 0 0 {name=l69g lab=dac2en}
C {lab_pin.sym} 1760 1340 0 0 {name=l69s lab=vdd}
C {lab_pin.sym} 1820 1450 0 1 {name=l69d lab=jr2c}
C {lab_pin.sym} 1820 1400 0 1 {name=l69b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MP36 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=l70g lab=s2}
C {lab_pin.sym} 2110 1550 1 0 {name=l70d lab=r2c}
C {lab_pin.sym} 1820 1500 0 1 {name=l70b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1400 0 0 {name=MP37 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1400 0 0 {name=l71g lab=s1}
C {lab_pin.sym} 2040 1400 0 1 {name=l71b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=MN35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1700 0 0 {name=l72g lab=s2}
C {lab_pin.sym} 1930 1750 3 0 {name=l72s lab=kr2c}
C {lab_pin.sym} 1820 1700 0 1 {name=l72b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1700 0 0 {name=MN36 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1700 0 0 {name=l73g lab=dac2en}
C {lab_pin.sym} 2040 1700 0 1 {name=l73b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MN37 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1800 0 0 {name=l74g lab=s1}
C {lab_pin.sym} 1760 1960 0 0 {name=l74s lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l74b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1400 0 0 {name=MP38 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 1550 0 1 {name=l75d lab=r2cb}
C {lab_pin.sym} 2260 1400 0 1 {name=l75b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1700 0 0 {name=MN38 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1700 0 1 {name=l76b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 1400 0 0 {name=MP39 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 1400 0 0 {name=l77g lab=dac2fix}
C {lab_pin.sym} 2520 1550 1 0 {name=l77d lab=fixb}
C {lab_pin.sym} 2480 1400 0 1 {name=l77b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 1700 0 0 {name=MN39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 1700 0 0 {name=l78g lab=dac2fix}
C {lab_pin.sym} 2480 1700 0 1 {name=l78b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2680 1400 0 0 {name=MP40 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 1370 0 1 {name=l79s lab=dac2pol}
C {lab_pin.sym} 2840 1600 0 1 {name=l79d lab=sel}
C {lab_pin.sym} 2700 1400 0 1 {name=l79b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2680 1500 0 0 {name=MP41 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1500 0 0 {name=l80g lab=dac2fix}
C {lab_pin.sym} 2700 1470 0 1 {name=l80s lab=d}
C {lab_pin.sym} 2700 1500 0 1 {name=l80b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2680 1700 0 0 {name=MN40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1700 0 0 {name=l81g lab=dac2fix}
C {lab_pin.sym} 2700 1730 0 1 {name=l81s lab=dac2pol}
C {lab_pin.sym} 2700 1700 0 1 {name=l81b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2680 1800 0 0 {name=MN41 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 1830 0 1 {name=l82s lab=d}
C {lab_pin.sym} 2700 1800 0 1 {name=l82b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1400 0 0 {name=MP42 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 1550 0 1 {name=l83d lab=selb}
C {lab_pin.sym} 2920 1400 0 1 {name=l83b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1700 0 0 {name=MN42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1700 0 1 {name=l84b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1400 0 0 {name=MP43 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 1400 0 0 {name=l85g lab=p2d}
C {lab_pin.sym} 3430 1650 1 0 {name=l85d lab=r2hb}
C {lab_pin.sym} 3140 1400 0 1 {name=l85b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1500 0 0 {name=MP44 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 1500 0 0 {name=l86g lab=dac2en}
C {lab_pin.sym} 3140 1500 0 1 {name=l86b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1600 0 0 {name=MP45 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 1600 0 0 {name=l87g lab=sel}
C {lab_pin.sym} 3140 1600 0 1 {name=l87b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3340 1700 0 0 {name=MN43 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1700 0 0 {name=l88g lab=p2d}
C {lab_pin.sym} 3360 1750 0 1 {name=l88s lab=ar2h}
C {lab_pin.sym} 3360 1700 0 1 {name=l88b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3340 1800 0 0 {name=MN44 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1800 0 0 {name=l89g lab=dac2en}
C {lab_pin.sym} 3360 1850 0 1 {name=l89s lab=br2h}
C {lab_pin.sym} 3360 1800 0 1 {name=l89b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3340 1900 0 0 {name=MN45 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1900 0 0 {name=l90g lab=sel}
C {lab_pin.sym} 3360 1900 0 1 {name=l90b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3560 1400 0 0 {name=MP46 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 1550 0 1 {name=l91d lab=r2h}
C {lab_pin.sym} 3580 1400 0 1 {name=l91b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3560 1700 0 0 {name=MN46 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1700 0 1 {name=l92b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3780 1400 0 0 {name=MP47 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3760 1400 0 0 {name=l93g lab=p2d}
C {lab_pin.sym} 4090 1650 1 0 {name=l93d lab=r2lb}
C {lab_pin.sym} 3800 1400 0 1 {name=l93b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3780 1500 0 0 {name=MP48 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3760 1500 0 0 {name=l94g lab=dac2en}
C {lab_pin.sym} 3800 1500 0 1 {name=l94b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3780 1600 0 0 {name=MP49 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3760 1600 0 0 {name=l95g lab=selb}
C {lab_pin.sym} 3800 1600 0 1 {name=l95b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1700 0 0 {name=MN47 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1700 0 0 {name=l96g lab=p2d}
C {lab_pin.sym} 4020 1750 0 1 {name=l96s lab=ar2l}
C {lab_pin.sym} 4020 1700 0 1 {name=l96b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1800 0 0 {name=MN48 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1800 0 0 {name=l97g lab=dac2en}
C {lab_pin.sym} 4020 1850 0 1 {name=l97s lab=br2l}
C {lab_pin.sym} 4020 1800 0 1 {name=l97b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1900 0 0 {name=MN49 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1900 0 0 {name=l98g lab=selb}
C {lab_pin.sym} 4020 1900 0 1 {name=l98b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4220 1400 0 0 {name=MP50 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4300 1550 0 1 {name=l99d lab=r2l}
C {lab_pin.sym} 4240 1400 0 1 {name=l99b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4220 1700 0 0 {name=MN50 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 1700 0 1 {name=l100b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2100 0 0 {name=MP51 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 2250 0 0 {name=l101g lab=rst}
C {lab_pin.sym} 1780 2060 0 0 {name=l101s lab=vdd}
C {lab_pin.sym} 1890 2250 1 0 {name=l101d lab=rswb}
C {lab_pin.sym} 1820 2100 0 1 {name=l101b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MN51 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2460 0 0 {name=l102s lab=vss}
C {lab_pin.sym} 1820 2400 0 1 {name=l102b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2100 0 0 {name=MP52 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2250 0 1 {name=l103d lab=rsw}
C {lab_pin.sym} 2040 2100 0 1 {name=l103b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2400 0 0 {name=MN52 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2400 0 1 {name=l104b lab=vss}
