v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trapezoidal composite: one source unit under three drain units} -160 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=S}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M4 L=0.8 W=33.44 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {source unit, composite at Vp-Vs 0, weight 0.68} 260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=M1 L=0.8 W=33.44 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {drain unit, composite at Vp-Vs 0, weight 0.11} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 50 0 0 {name=M2 L=0.8 W=33.44 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {drain unit, composite at Vp-Vs 0, weight 0.11} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 50 0 0 {name=M3 L=0.8 W=33.44 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {drain unit, composite at Vp-Vs 0, weight 0.11} 460 60 0 0 0.2 0.2 {}
N 220 -130 220 -180 {}
C {lab_pin.sym} 220 -180 0 1 {name=l1 lab=S}
N 220 -70 220 -20 {}
N 20 -20 220 -20 {}
N 220 -20 420 -20 {}
N 20 -20 20 20 {}
N 220 -20 220 20 {}
N 420 -20 420 20 {}
C {lab_pin.sym} 420 -20 0 1 {name=l2 lab=INNER}
N 20 80 20 120 {}
N 220 80 220 120 {}
N 420 80 420 120 {}
N 20 120 220 120 {}
N 220 120 420 120 {}
C {lab_pin.sym} 420 120 0 1 {name=l3 lab=D}
N -20 50 -40 50 {}
N -40 50 -40 150 {}
N 180 -100 160 -100 {}
N 160 -100 160 50 {}
N 160 50 160 150 {}
N 180 50 160 50 {}
N 380 50 360 50 {}
N 360 50 360 150 {}
N -40 150 160 150 {}
N 160 150 360 150 {}
C {lab_pin.sym} -40 150 0 0 {name=l4 lab=G}
N 220 -100 250 -100 {}
C {lab_pin.sym} 250 -100 0 1 {name=l5 lab=B}
N 20 50 50 50 {}
C {lab_pin.sym} 50 50 0 1 {name=l6 lab=B}
N 220 50 250 50 {}
C {lab_pin.sym} 250 50 0 1 {name=l7 lab=B}
N 420 50 450 50 {}
C {lab_pin.sym} 450 50 0 1 {name=l8 lab=B}
