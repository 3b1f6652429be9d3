v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M2, M5, M6: small, they only have to reset within the low clock phase.
LVT, so they stay on at 1.62 V and -40 C} -40 -700 0 0 0.2 0.2 {}
T {M3, M4: LVT, they set the regeneration gm} 520 -640 0 0 0.2 0.2 {}
T {M9, M10: LVT for overdrive at 0.8 V common mode
at ss and -40 C, 2 um keeps the kickback small} 1000 -310 0 0 0.2 0.2 {}
T {as wide as one input device,
so the pair sets the current} 740 -150 0 0 0.2 0.2 {}
T {The inverters keep the latch off on and op. The NAND inputs load them by an amount
that depends on the held state, which gave the previous decision back for inputs of a few mV.} 1440 -720 0 0 0.2 0.2 {}
T {NAND devices 1 um, so the series pair
drives the buffer input fast} 2320 -640 0 0 0.2 0.2 {}
T {estimated wire loads} -20 60 0 0 0.2 0.2 {}
N -60 -580 20 -580 {lab=vdd}
N 20 -580 220 -580 {lab=vdd}
N 220 -580 460 -580 {lab=vdd}
N 460 -580 820 -580 {lab=vdd}
N 820 -580 1060 -580 {lab=vdd}
N 1060 -580 1260 -580 {lab=vdd}
N 20 -580 20 -530 {lab=vdd}
N 220 -580 220 -530 {lab=vdd}
N 460 -580 460 -530 {lab=vdd}
N 820 -580 820 -530 {lab=vdd}
N 1060 -580 1060 -530 {lab=vdd}
N 1260 -580 1260 -530 {lab=vdd}
N 220 -470 220 -450 {lab=on}
N 220 -450 460 -450 {lab=on}
N 460 -470 460 -450 {lab=on}
N 460 -450 460 -410 {lab=on}
N 460 -450 780 -450 {lab=on}
N 1060 -470 1060 -430 {lab=op}
N 820 -430 1060 -430 {lab=op}
N 820 -470 820 -430 {lab=op}
N 820 -430 820 -410 {lab=op}
N 500 -430 820 -430 {lab=op}
N 500 -500 500 -430 {lab=op}
N 500 -430 500 -380 {lab=op}
N 780 -500 780 -450 {lab=on}
N 780 -450 780 -380 {lab=on}
N 20 -470 20 -340 {lab=fn}
N 20 -340 460 -340 {lab=fn}
N 460 -350 460 -340 {lab=fn}
N 460 -340 460 -320 {lab=fn}
N 1260 -470 1260 -340 {lab=fp}
N 820 -340 1260 -340 {lab=fp}
N 820 -350 820 -340 {lab=fp}
N 820 -340 820 -320 {lab=fp}
N 360 -290 420 -290 {lab=inp}
N 860 -290 920 -290 {lab=inn}
N 460 -260 460 -230 {lab=tail}
N 820 -260 820 -230 {lab=tail}
N 460 -230 640 -230 {lab=tail}
N 640 -230 820 -230 {lab=tail}
N 640 -230 640 -200 {lab=tail}
N 540 -170 600 -170 {lab=clk}
N 640 -140 640 -100 {lab=vss}
N 1440 -470 1500 -470 {lab=on}
N 1500 -520 1500 -470 {lab=on}
N 1500 -470 1500 -420 {lab=on}
N 1540 -490 1540 -470 {lab=xon}
N 1540 -470 1540 -450 {lab=xon}
N 1540 -470 1680 -470 {lab=xon}
N 1680 -520 1680 -470 {lab=xon}
N 1680 -470 1680 -420 {lab=xon}
N 1720 -490 1720 -470 {lab=son}
N 1720 -470 1720 -450 {lab=son}
N 1720 -470 1940 -470 {lab=son}
N 1540 -580 1540 -550 {lab=vdd}
N 1720 -580 1720 -550 {lab=vdd}
N 1540 -390 1540 -360 {lab=vss}
N 1720 -390 1720 -360 {lab=vss}
N 1440 -170 1500 -170 {lab=op}
N 1500 -220 1500 -170 {lab=op}
N 1500 -170 1500 -120 {lab=op}
N 1540 -190 1540 -170 {lab=xop}
N 1540 -170 1540 -150 {lab=xop}
N 1540 -170 1680 -170 {lab=xop}
N 1680 -220 1680 -170 {lab=xop}
N 1680 -170 1680 -120 {lab=xop}
N 1720 -190 1720 -170 {lab=sop}
N 1720 -170 1720 -150 {lab=sop}
N 1720 -170 1940 -170 {lab=sop}
N 1540 -280 1540 -250 {lab=vdd}
N 1720 -280 1720 -250 {lab=vdd}
N 1540 -90 1540 -60 {lab=vss}
N 1720 -90 1720 -60 {lab=vss}
N 1940 -560 1940 -470 {lab=son}
N 1940 -470 1940 -440 {lab=son}
N 1980 -530 1980 -500 {lab=d}
N 1980 -500 1980 -470 {lab=d}
N 2240 -530 2240 -500 {lab=d}
N 1980 -500 2240 -500 {lab=d}
N 2240 -500 2340 -500 {lab=d}
N 1980 -410 1980 -370 {lab=sd}
N 1980 -620 1980 -590 {lab=vdd}
N 2240 -620 2240 -590 {lab=vdd}
N 1940 -200 1940 -170 {lab=sop}
N 1940 -170 1940 -80 {lab=sop}
N 1980 -170 1980 -140 {lab=db}
N 1980 -140 1980 -110 {lab=db}
N 2240 -170 2240 -140 {lab=db}
N 1980 -140 2240 -140 {lab=db}
N 2240 -140 2340 -140 {lab=db}
N 1980 -50 1980 -10 {lab=sdb}
N 1980 50 1980 80 {lab=vss}
C {iopin.sym} -60 -580 0 1 {name=p1 lab=vdd}
C {iopin.sym} 640 -100 1 0 {name=p2 lab=vss}
C {ipin.sym} 360 -290 0 0 {name=p3 lab=inp}
C {ipin.sym} 920 -290 0 1 {name=p4 lab=inn}
C {ipin.sym} 540 -170 0 0 {name=p5 lab=clk}
C {opin.sym} 2340 -500 0 0 {name=p6 lab=d}
C {opin.sym} 2340 -140 0 0 {name=p7 lab=db}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M1
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 -500 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -500 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=M2
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 -500 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -500 0 1 {name=M3
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 460 -500 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 0 {name=M4
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -500 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -500 0 1 {name=M5
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1100 -500 0 1 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 -500 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -500 0 1 {name=M6
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1300 -500 0 1 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1260 -500 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 340 -450 0 0 {name=l11 sig_type=std_logic lab=on}
C {lab_wire.sym} 940 -430 0 0 {name=l12 sig_type=std_logic lab=op}
C {sky130_fd_pr/nfet_01v8.sym} 480 -380 0 1 {name=M7
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 -380 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 0 {name=M8
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -380 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 240 -340 0 0 {name=l15 sig_type=std_logic lab=fn}
C {lab_wire.sym} 1040 -340 0 0 {name=l16 sig_type=std_logic lab=fp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -290 0 0 {name=M9
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 460 -290 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -290 0 1 {name=M10
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -290 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 620 -170 0 0 {name=M11
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -470 0 0 {name=l21 sig_type=std_logic lab=on}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -520 0 0 {name=M12
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -520 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -420 0 0 {name=M13
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -420 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -580 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -360 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1620 -470 0 0 {name=l26 sig_type=std_logic lab=xon}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -520 0 0 {name=M14
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -520 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -420 0 0 {name=M15
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -420 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -580 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -360 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1840 -470 0 0 {name=l31 sig_type=std_logic lab=son}
C {lab_pin.sym} 1440 -170 0 0 {name=l32 sig_type=std_logic lab=op}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -220 0 0 {name=M16
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -220 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -120 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -120 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -280 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -60 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1620 -170 0 0 {name=l37 sig_type=std_logic lab=xop}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -220 0 0 {name=M18
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -220 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -120 0 0 {name=M19
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -120 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -280 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -60 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1840 -170 0 0 {name=l42 sig_type=std_logic lab=sop}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -560 0 0 {name=M20
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 -560 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -620 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -560 0 1 {name=M21
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2240 -560 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 -620 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -560 0 1 {name=l47 sig_type=std_logic lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -440 0 0 {name=M22
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 -440 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1980 -390 1 0 {name=l49 sig_type=std_logic lab=sd}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -340 0 0 {name=M23
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 -340 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -340 0 0 {name=l51 sig_type=std_logic lab=db}
C {lab_pin.sym} 1980 -310 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -200 0 0 {name=M24
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 -200 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -230 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -200 0 1 {name=M25
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2240 -200 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 -230 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -200 0 1 {name=l57 sig_type=std_logic lab=d}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -80 0 0 {name=M26
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 -80 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1980 -30 1 0 {name=l59 sig_type=std_logic lab=sdb}
C {sky130_fd_pr/nfet_01v8.sym} 1960 20 0 0 {name=M27
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 20 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 20 0 0 {name=l61 sig_type=std_logic lab=d}
C {lab_pin.sym} 1980 80 0 1 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 0 130 0 0 {name=C1
m=1
value=1f}
C {lab_pin.sym} 0 100 0 0 {name=l63 sig_type=std_logic lab=on}
C {lab_pin.sym} 0 160 0 0 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 120 130 0 0 {name=C2
m=1
value=1f}
C {lab_pin.sym} 120 100 0 0 {name=l65 sig_type=std_logic lab=op}
C {lab_pin.sym} 120 160 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 240 130 0 0 {name=C3
m=1
value=0.5f}
C {lab_pin.sym} 240 100 0 0 {name=l67 sig_type=std_logic lab=fn}
C {lab_pin.sym} 240 160 0 0 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 360 130 0 0 {name=C4
m=1
value=0.5f}
C {lab_pin.sym} 360 100 0 0 {name=l69 sig_type=std_logic lab=fp}
C {lab_pin.sym} 360 160 0 0 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 480 130 0 0 {name=C5
m=1
value=2f}
C {lab_pin.sym} 480 100 0 0 {name=l71 sig_type=std_logic lab=d}
C {lab_pin.sym} 480 160 0 0 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 600 130 0 0 {name=C6
m=1
value=2f}
C {lab_pin.sym} 600 100 0 0 {name=l73 sig_type=std_logic lab=db}
C {lab_pin.sym} 600 160 0 0 {name=l74 sig_type=std_logic lab=vss}
