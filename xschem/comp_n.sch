v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trapezoidal composite: three drain units over one source unit} -160 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 -170 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -110 0 0 {name=p3 lab=S}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1.5 W=24.95 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {drain unit, composite at Vp-Vs 0, weight 0.11} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=1.5 W=24.95 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {drain unit, composite at Vp-Vs 0, weight 0.11} 260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=1.5 W=24.95 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {drain unit, composite at Vp-Vs 0, weight 0.11} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 150 0 0 {name=M4 L=1.5 W=24.95 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {source unit, composite at Vp-Vs 0, weight 0.68} 260 160 0 0 0.2 0.2 {}
N 20 -30 20 -70 {}
N 220 -30 220 -70 {}
N 420 -30 420 -70 {}
N 20 -70 220 -70 {}
N 220 -70 420 -70 {}
C {lab_pin.sym} 420 -70 0 1 {name=l1 lab=D}
N 20 30 20 70 {}
N 220 30 220 70 {}
N 420 30 420 70 {}
N 20 70 220 70 {}
N 220 70 420 70 {}
N 220 70 220 120 {}
C {lab_pin.sym} 420 70 0 1 {name=l2 lab=INNER}
N 220 180 220 220 {}
C {lab_pin.sym} 220 220 0 1 {name=l3 lab=S}
N -20 0 -40 0 {}
N -40 0 -40 250 {}
N 180 0 160 0 {}
N 160 0 160 150 {}
N 160 150 180 150 {}
N 160 150 160 250 {}
N 380 0 360 0 {}
N 360 0 360 250 {}
N -40 250 160 250 {}
N 160 250 360 250 {}
C {lab_pin.sym} -40 250 0 0 {name=l4 lab=G}
N 20 0 50 0 {}
C {lab_pin.sym} 50 0 0 1 {name=l5 lab=B}
N 220 0 250 0 {}
C {lab_pin.sym} 250 0 0 1 {name=l6 lab=B}
N 420 0 450 0 {}
C {lab_pin.sym} 450 0 0 1 {name=l7 lab=B}
N 220 150 250 150 {}
C {lab_pin.sym} 250 150 0 1 {name=l8 lab=B}
