v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -760 -680 0 0 0.4 0.4 {}
T {CLOCK INPUT AND NON-OVERLAP} 40 -560 0 0 0.4 0.4 {}
T {PHASE DRIVERS} 820 -560 0 0 0.4 0.4 {}
T {LEVEL LATCHES, TRANSPARENT IN P1} 1300 -180 0 0 0.4 0.4 {}
T {SWITCH CONTROLS} 2040 -180 0 0 0.4 0.4 {}
T {bottom-plate lag, about 2 ns} 200 260 0 0 0.2 0.2 {}
T {non-overlap gap, 3 ns or more at ff_cold} 700 330 0 0 0.2 0.2 {}
T {bottom-plate lag, about 2 ns} 200 960 0 0 0.2 0.2 {}
T {non-overlap gap, 3 ns or more at ff_cold} 700 1030 0 0 0.2 0.2 {}
T {No kit cell of two devices drives the phase lines.
p1 carries about 60 fF of switch gates, latch
enables and wire, p2 about 30 fF. cclk matches p1.} 980 -520 0 0 0.2 0.2 {}
T {ins waits for a2r to fall, 2 to 3 ns into p1, so that a
change of the inen latch has settled before the bank
connects. From p1d it would race the latch.} 2340 -100 0 0 0.2 0.2 {}
T {input bank} 2340 -20 0 0 0.3 0.3 {}
T {DAC1} 2360 300 0 0 0.3 0.3 {}
T {DAC2} 2360 780 0 0 0.3 0.3 {}
T {reset} 2360 1440 0 0 0.3 0.3 {}
T {The rst latch node drives rswb itself. It is
driven in both phases, so the load is harmless.} 1300 1100 0 0 0.2 0.2 {}
N 160 -20 240 -20 {lab=ckb}
N 360 0 400 0 {lab=a1}
N 480 0 560 0 {lab=a2}
N 300 230 400 230 {lab=a2r}
N 620 220 700 220 {lab=p1d}
N 700 280 800 280 {lab=p1dr}
N 160 680 240 680 {lab=clk}
N 360 700 400 700 {lab=b1}
N 480 700 560 700 {lab=b2}
N 300 930 400 930 {lab=b2r}
N 620 920 700 920 {lab=p2d}
N 700 980 800 980 {lab=p2dr}
N 880 -440 880 -400 {lab=a2}
N 880 -400 880 -360 {lab=a2}
N 860 -400 880 -400 {lab=a2}
N 920 -410 920 -400 {lab=cclk}
N 920 -400 920 -390 {lab=cclk}
N 920 -400 960 -400 {lab=cclk}
N 880 -240 880 -200 {lab=a2}
N 880 -200 880 -160 {lab=a2}
N 860 -200 880 -200 {lab=a2}
N 920 -210 920 -200 {lab=p1}
N 920 -200 920 -190 {lab=p1}
N 920 -200 960 -200 {lab=p1}
N 880 -40 880 0 {lab=a3}
N 880 0 880 40 {lab=a3}
N 860 0 880 0 {lab=a3}
N 920 -10 920 0 {lab=p1b}
N 920 0 920 10 {lab=p1b}
N 920 0 960 0 {lab=p1b}
N 880 560 880 600 {lab=b2}
N 880 600 880 640 {lab=b2}
N 860 600 880 600 {lab=b2}
N 920 590 920 600 {lab=p2}
N 920 600 920 610 {lab=p2}
N 920 600 960 600 {lab=p2}
N 880 760 880 800 {lab=b3}
N 880 800 880 840 {lab=b3}
N 860 800 880 800 {lab=b3}
N 920 790 920 800 {lab=p2b}
N 920 800 920 810 {lab=p2b}
N 920 800 960 800 {lab=p2b}
N 1440 0 1480 0 {lab=inen_lb}
N 1560 0 1600 0 {lab=inen_l}
N 1600 0 1600 -60 {lab=inen_l}
N 1600 -60 1320 -60 {lab=inen_l}
N 1320 -60 1320 -20 {lab=inen_l}
N 1320 -20 1360 -20 {lab=inen_l}
N 1440 200 1480 200 {lab=dac1en_lb}
N 1560 200 1600 200 {lab=dac1en_l}
N 1600 200 1600 140 {lab=dac1en_l}
N 1600 140 1320 140 {lab=dac1en_l}
N 1320 140 1320 180 {lab=dac1en_l}
N 1320 180 1360 180 {lab=dac1en_l}
N 1440 400 1480 400 {lab=dac2en_lb}
N 1560 400 1600 400 {lab=dac2en_l}
N 1600 400 1600 340 {lab=dac2en_l}
N 1600 340 1320 340 {lab=dac2en_l}
N 1320 340 1320 380 {lab=dac2en_l}
N 1320 380 1360 380 {lab=dac2en_l}
N 1440 600 1480 600 {lab=dac2fix_lb}
N 1560 600 1600 600 {lab=dac2fix_l}
N 1600 600 1600 540 {lab=dac2fix_l}
N 1600 540 1320 540 {lab=dac2fix_l}
N 1320 540 1320 580 {lab=dac2fix_l}
N 1320 580 1360 580 {lab=dac2fix_l}
N 1440 800 1480 800 {lab=dac2pol_lb}
N 1560 800 1600 800 {lab=dac2pol_l}
N 1600 800 1600 740 {lab=dac2pol_l}
N 1600 740 1320 740 {lab=dac2pol_l}
N 1320 740 1320 780 {lab=dac2pol_l}
N 1320 780 1360 780 {lab=dac2pol_l}
N 1440 1000 1480 1000 {lab=rswb}
N 1560 1000 1600 1000 {lab=rst_l}
N 1600 1000 1600 940 {lab=rst_l}
N 1600 940 1320 940 {lab=rst_l}
N 1320 940 1320 980 {lab=rst_l}
N 1320 980 1360 980 {lab=rst_l}
N 2200 0 2240 0 {lab=ins}
N 2200 140 2240 140 {lab=inxb}
N 2200 300 2240 300 {lab=r1cb}
N 2200 460 2240 460 {lab=r1hb}
N 2200 620 2240 620 {lab=r1lb}
N 2200 780 2240 780 {lab=r2cb}
N 2200 960 2240 960 {lab=selb}
N 2200 1140 2240 1140 {lab=r2hb}
N 2200 1300 2240 1300 {lab=r2lb}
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
C {sky130_stdcells/inv_1.sym} 120 -20 0 0 {name=xclk1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 80 -20 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 160 -20 0 1 {name=l131 lab=ckb}
C {sky130_stdcells/nor2_1.sym} 300 0 0 0 {name=xnor1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 20 0 0 {name=l2 lab=p2dr}
C {lab_pin.sym} 360 0 0 1 {name=l3 lab=a1}
C {sky130_stdcells/inv_1.sym} 440 0 0 0 {name=xa2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 600 0 0 0 {name=xa3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 480 0 0 1 {name=l4 lab=a2}
C {lab_pin.sym} 640 0 0 1 {name=l5 lab=a3}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R1 W=0.35 L=44 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l6 lab=a2}
C {lab_pin.sym} 280 200 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 260 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 290 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 400 230 0 1 {name=l9 lab=a2r}
C {sky130_stdcells/nand2_1.sym} 560 220 0 0 {name=xp1d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=a2}
C {lab_pin.sym} 500 240 0 0 {name=l11 lab=a2r}
C {sky130_fd_pr/res_high_po.sym} 700 250 0 0 {name=R2 W=0.35 L=110 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 680 250 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=l13 lab=p1d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 310 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 340 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 800 280 0 1 {name=l15 lab=p1dr}
C {lab_pin.sym} 160 680 0 0 {name=l132 lab=clk}
C {sky130_stdcells/nor2_1.sym} 300 700 0 0 {name=xnor2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 720 0 0 {name=l17 lab=p1dr}
C {lab_pin.sym} 360 700 0 1 {name=l18 lab=b1}
C {sky130_stdcells/inv_1.sym} 440 700 0 0 {name=xb2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 600 700 0 0 {name=xb3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 480 700 0 1 {name=l19 lab=b2}
C {lab_pin.sym} 640 700 0 1 {name=l20 lab=b3}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=R3 W=0.35 L=44 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l21 lab=b2}
C {lab_pin.sym} 280 900 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 960 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 990 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 400 930 0 1 {name=l24 lab=b2r}
C {sky130_stdcells/nand2_1.sym} 560 920 0 0 {name=xp2d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 500 900 0 0 {name=l25 lab=b2}
C {lab_pin.sym} 500 940 0 0 {name=l26 lab=b2r}
C {sky130_fd_pr/res_high_po.sym} 700 950 0 0 {name=R4 W=0.35 L=110 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 680 950 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 920 0 1 {name=l28 lab=p2d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1010 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1040 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 800 980 0 1 {name=l30 lab=p2dr}
C {sky130_fd_pr/pfet_01v8.sym} 900 -440 0 0 {name=M1 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -360 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -400 0 0 {name=l31 lab=a2}
C {lab_pin.sym} 920 -470 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 920 -440 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 920 -330 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 920 -360 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 960 -400 0 1 {name=l36 lab=cclk}
C {sky130_fd_pr/pfet_01v8.sym} 900 -240 0 0 {name=M3 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -200 0 0 {name=l37 lab=a2}
C {lab_pin.sym} 920 -270 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 920 -240 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 -130 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 920 -160 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 960 -200 0 1 {name=l42 lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 900 -40 0 0 {name=M5 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 0 0 0 {name=l43 lab=a3}
C {lab_pin.sym} 920 -70 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 920 -40 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 920 70 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 920 40 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 960 0 0 1 {name=l48 lab=p1b}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=M7 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 640 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 600 0 0 {name=l49 lab=b2}
C {lab_pin.sym} 920 530 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 920 560 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 920 670 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 920 640 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 960 600 0 1 {name=l54 lab=p2}
C {sky130_fd_pr/pfet_01v8.sym} 900 760 0 0 {name=M9 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 840 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 800 0 0 {name=l55 lab=b3}
C {lab_pin.sym} 920 730 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 920 760 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 920 870 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 920 840 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 960 800 0 1 {name=l60 lab=p2b}
C {sky130_stdcells/mux2i_1.sym} 1400 0 0 0 {name=xlinen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1520 0 0 0 {name=xqinen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 20 0 0 {name=l61 lab=inen}
C {lab_pin.sym} 1360 60 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 1440 0 0 1 {name=l63 lab=inen_lb}
C {lab_pin.sym} 1600 0 0 1 {name=l64 lab=inen_l}
C {sky130_stdcells/mux2i_1.sym} 1400 200 0 0 {name=xldac1en VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1520 200 0 0 {name=xqdac1en VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 220 0 0 {name=l65 lab=dac1en}
C {lab_pin.sym} 1360 260 0 0 {name=l66 lab=p1}
C {lab_pin.sym} 1440 200 0 1 {name=l67 lab=dac1en_lb}
C {lab_pin.sym} 1600 200 0 1 {name=l68 lab=dac1en_l}
C {sky130_stdcells/mux2i_1.sym} 1400 400 0 0 {name=xldac2en VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1520 400 0 0 {name=xqdac2en VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 420 0 0 {name=l69 lab=dac2en}
C {lab_pin.sym} 1360 460 0 0 {name=l70 lab=p1}
C {lab_pin.sym} 1440 400 0 1 {name=l71 lab=dac2en_lb}
C {lab_pin.sym} 1600 400 0 1 {name=l72 lab=dac2en_l}
C {sky130_stdcells/mux2i_1.sym} 1400 600 0 0 {name=xldac2fix VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1520 600 0 0 {name=xqdac2fix VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 620 0 0 {name=l73 lab=dac2fix}
C {lab_pin.sym} 1360 660 0 0 {name=l74 lab=p1}
C {lab_pin.sym} 1440 600 0 1 {name=l75 lab=dac2fix_lb}
C {lab_pin.sym} 1600 600 0 1 {name=l76 lab=dac2fix_l}
C {sky130_stdcells/mux2i_1.sym} 1400 800 0 0 {name=xldac2pol VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1520 800 0 0 {name=xqdac2pol VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 820 0 0 {name=l77 lab=dac2pol}
C {lab_pin.sym} 1360 860 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 1440 800 0 1 {name=l79 lab=dac2pol_lb}
C {lab_pin.sym} 1600 800 0 1 {name=l80 lab=dac2pol_l}
C {sky130_stdcells/mux2i_1.sym} 1400 1000 0 0 {name=xlrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1520 1000 0 0 {name=xqrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 1020 0 0 {name=l81 lab=rst}
C {lab_pin.sym} 1360 1060 0 0 {name=l82 lab=p1}
C {lab_pin.sym} 1440 1000 0 1 {name=l83 lab=rswb}
C {lab_pin.sym} 1600 1000 0 1 {name=l84 lab=rst_l}
C {sky130_stdcells/nor2_1.sym} 2140 0 0 0 {name=xins VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2280 0 0 0 {name=xinsb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2080 -20 0 0 {name=l85 lab=a2r}
C {lab_pin.sym} 2080 20 0 0 {name=l86 lab=inen_lb}
C {lab_pin.sym} 2200 0 0 1 {name=l87 lab=ins}
C {lab_pin.sym} 2320 0 0 1 {name=l88 lab=insb}
C {sky130_stdcells/nor2_1.sym} 2140 140 0 0 {name=xinxb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2280 140 0 0 {name=xinx VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2080 120 0 0 {name=l89 lab=p2d}
C {lab_pin.sym} 2080 160 0 0 {name=l90 lab=inen_lb}
C {lab_pin.sym} 2200 140 0 1 {name=l91 lab=inxb}
C {lab_pin.sym} 2320 140 0 1 {name=l92 lab=inx}
C {sky130_stdcells/a21oi_1.sym} 2120 300 0 0 {name=xr1cb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2280 300 0 0 {name=xr1c VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2040 260 0 0 {name=l93 lab=p2d}
C {lab_pin.sym} 2040 300 0 0 {name=l94 lab=dac1en_lb}
C {lab_pin.sym} 2040 340 0 0 {name=l95 lab=p1d}
C {lab_pin.sym} 2200 300 0 1 {name=l96 lab=r1cb}
C {lab_pin.sym} 2320 300 0 1 {name=l97 lab=r1c}
C {sky130_stdcells/nand3_1.sym} 2140 460 0 0 {name=xr1hb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2280 460 0 0 {name=xr1h VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2080 420 0 0 {name=l98 lab=p2d}
C {lab_pin.sym} 2080 460 0 0 {name=l99 lab=dac1en_l}
C {lab_pin.sym} 2080 500 0 0 {name=l100 lab=d}
C {lab_pin.sym} 2200 460 0 1 {name=l101 lab=r1hb}
C {lab_pin.sym} 2320 460 0 1 {name=l102 lab=r1h}
C {sky130_stdcells/nand3_1.sym} 2140 620 0 0 {name=xr1lb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2280 620 0 0 {name=xr1l VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2080 580 0 0 {name=l103 lab=p2d}
C {lab_pin.sym} 2080 620 0 0 {name=l104 lab=dac1en_l}
C {lab_pin.sym} 2080 660 0 0 {name=l105 lab=db}
C {lab_pin.sym} 2200 620 0 1 {name=l106 lab=r1lb}
C {lab_pin.sym} 2320 620 0 1 {name=l107 lab=r1l}
C {sky130_stdcells/a21oi_1.sym} 2120 780 0 0 {name=xr2cb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2280 780 0 0 {name=xr2c VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2040 740 0 0 {name=l108 lab=p2d}
C {lab_pin.sym} 2040 780 0 0 {name=l109 lab=dac2en_lb}
C {lab_pin.sym} 2040 820 0 0 {name=l110 lab=p1d}
C {lab_pin.sym} 2200 780 0 1 {name=l111 lab=r2cb}
C {lab_pin.sym} 2320 780 0 1 {name=l112 lab=r2c}
C {sky130_stdcells/a22oi_1.sym} 2120 960 0 0 {name=xselb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2280 960 0 0 {name=xsel VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2040 900 0 0 {name=l113 lab=dac2fix_l}
C {lab_pin.sym} 2040 940 0 0 {name=l114 lab=dac2pol_l}
C {lab_pin.sym} 2040 980 0 0 {name=l115 lab=dac2fix_lb}
C {lab_pin.sym} 2040 1020 0 0 {name=l116 lab=d}
C {lab_pin.sym} 2200 960 0 1 {name=l117 lab=selb}
C {lab_pin.sym} 2320 960 0 1 {name=l118 lab=sel}
C {sky130_stdcells/nand3_1.sym} 2140 1140 0 0 {name=xr2hb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2280 1140 0 0 {name=xr2h VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2080 1100 0 0 {name=l119 lab=p2d}
C {lab_pin.sym} 2080 1140 0 0 {name=l120 lab=dac2en_l}
C {lab_pin.sym} 2080 1180 0 0 {name=l121 lab=sel}
C {lab_pin.sym} 2200 1140 0 1 {name=l122 lab=r2hb}
C {lab_pin.sym} 2320 1140 0 1 {name=l123 lab=r2h}
C {sky130_stdcells/nand3_1.sym} 2140 1300 0 0 {name=xr2lb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2280 1300 0 0 {name=xr2l VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2080 1260 0 0 {name=l124 lab=p2d}
C {lab_pin.sym} 2080 1300 0 0 {name=l125 lab=dac2en_l}
C {lab_pin.sym} 2080 1340 0 0 {name=l126 lab=selb}
C {lab_pin.sym} 2200 1300 0 1 {name=l127 lab=r2lb}
C {lab_pin.sym} 2320 1300 0 1 {name=l128 lab=r2l}
C {sky130_stdcells/inv_1.sym} 2280 1440 0 0 {name=xrsw VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2240 1440 0 0 {name=l129 lab=rswb}
C {lab_pin.sym} 2320 1440 0 1 {name=l130 lab=rsw}
