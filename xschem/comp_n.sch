v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1.5 W=24.95 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {drain unit, composite at Vp-Vs 0, weight 0.11} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=1.5 W=24.95 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {drain unit, composite at Vp-Vs 0, weight 0.11} 260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=1.5 W=24.95 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {drain unit, composite at Vp-Vs 0, weight 0.11} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M4 L=1.5 W=24.95 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {source unit, composite at Vp-Vs 0, weight 0.68} 260 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INNER}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=B}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=D}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=INNER}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=B}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=D}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=G}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=INNER}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=B}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=INNER}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=G}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=S}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=B}
C {iopin.sym} -300 -170 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -110 0 0 {name=p3 lab=S}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=B}
