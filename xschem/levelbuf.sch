v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -300 0 0 0.4 0.4 {}
T {LEVEL BUFFER} -20 -200 0 0 0.4 0.4 {}
T {MP1, MN1: minimum input, one bridge or 
comparator output sees a few fF.} -60 180 0 0 0.2 0.2 {}
T {MP2, MN2: up to five gate inputs of 
phasegen and 20 fF of wire, under 
0.3 ns at ss_cold.} 160 180 0 0 0.2 0.2 {}
C {iopin.sym} -400 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -220 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=a}
C {opin.sym} -240 -240 0 0 {name=p4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l1s lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l1d lab=ab}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l2g lab=a}
C {lab_pin.sym} 20 70 0 1 {name=l2d lab=ab}
C {lab_pin.sym} 20 130 0 1 {name=l2s lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MP2 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 0 0 0 {name=l3g lab=ab}
C {lab_pin.sym} 240 -30 0 1 {name=l3s lab=vdd}
C {lab_pin.sym} 240 30 0 1 {name=l3d lab=y}
C {lab_pin.sym} 240 0 0 1 {name=l3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 100 0 0 {name=MN2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 100 0 0 {name=l4g lab=ab}
C {lab_pin.sym} 240 70 0 1 {name=l4d lab=y}
C {lab_pin.sym} 240 130 0 1 {name=l4s lab=vss}
C {lab_pin.sym} 240 100 0 1 {name=l4b lab=vss}
