v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {comp_p.sym} 0 -150 0 0 {name=P1}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 40 -150 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=MIRROR}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=MIRROR}
T {load diode, INN side} -160 -200 0 0 0.2 0.2 {}
C {comp_p.sym} 300 -150 0 0 {name=P2}
C {lab_pin.sym} 320 -180 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 -150 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l7 lab=MIRROR}
C {lab_pin.sym} 320 -120 0 1 {name=l8 lab=OUT1}
T {load output, matches diode} 360 -200 0 0 0.2 0.2 {}
C {comp_n.sym} 0 0 0 0 {name=N2}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=MIRROR}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 40 0 0 1 {name=l12 lab=TAIL}
T {pair, INN side, body at source} -200 40 0 0 0.2 0.2 {}
C {comp_n.sym} 300 0 0 0 {name=N1}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=OUT1}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 340 0 0 1 {name=l16 lab=TAIL}
T {pair, INP side, body at source} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=M1 L=1 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 120 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 130 150 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 170 180 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 170 150 0 1 {name=l20 lab=VSS}
T {tail, two n mirror units, 20 uA} 210 160 0 0 0.2 0.2 {}
C {iopin.sym} -300 -170 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -110 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -50 0 0 {name=p5 lab=OUT1}
C {ipin.sym} -300 -20 0 0 {name=p6 lab=NBIAS}
C {opin.sym} -300 10 0 0 {name=p7 lab=TAIL}
