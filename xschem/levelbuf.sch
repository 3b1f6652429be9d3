v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEVEL BUFFER} -100 -160 0 0 0.4 0.4 {}
T {MP1, MN1: minimum input, one bridge or 
comparator output sees a few fF.} -100 200 0 0 0.2 0.2 {}
T {MP2, MN2: up to five gate inputs of 
phasegen and 20 fF of wire, under 
0.3 ns at ss_cold.} 160 200 0 0 0.2 0.2 {}
N -100 -60 20 -60 {lab=vdd}
N 20 -60 240 -60 {lab=vdd}
N 20 -60 20 -30 {lab=vdd}
N 240 -60 240 -30 {lab=vdd}
N -100 160 20 160 {lab=vss}
N 20 160 240 160 {lab=vss}
N 20 130 20 160 {lab=vss}
N 240 130 240 160 {lab=vss}
N -100 50 -60 50 {lab=a}
N -60 0 -60 50 {lab=a}
N -60 50 -60 100 {lab=a}
N -60 0 -20 0 {lab=a}
N -60 100 -20 100 {lab=a}
N 20 30 20 50 {lab=ab}
N 20 50 20 70 {lab=ab}
N 20 50 90 50 {lab=ab}
N 90 50 160 50 {lab=ab}
N 160 0 160 50 {lab=ab}
N 160 50 160 100 {lab=ab}
N 160 0 200 0 {lab=ab}
N 160 100 200 100 {lab=ab}
N 240 30 240 50 {lab=y}
N 240 50 240 70 {lab=y}
N 240 50 320 50 {lab=y}
C {iopin.sym} -100 -60 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 50 0 0 {name=p3 lab=a}
C {opin.sym} 320 50 0 0 {name=p4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l2b lab=vss}
C {lab_pin.sym} 90 50 3 0 {name=l2d lab=ab}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MP2 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 100 0 0 {name=MN2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 100 0 1 {name=l4b lab=vss}
