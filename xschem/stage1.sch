v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input stage} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -470 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -410 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -350 0 0 {name=p5 lab=OUT1}
C {ipin.sym} -400 -320 0 0 {name=p6 lab=NBIAS}
C {opin.sym} -400 -290 0 0 {name=p7 lab=TAIL}
C {opin.sym} -400 -260 0 0 {name=p8 lab=MIRROR}
T {lvt composite mirror load, matched to stage 2's input} -40 -300 0 0 0.3 0.3 {}
C {comp_p.sym} 0 -150 0 0 {name=P1}
T {load diode, INN side} -200 -200 0 0 0.2 0.2 {}
C {comp_p.sym} 300 -150 0 0 {name=P2}
T {load output, copy of the diode} 380 -200 0 0 0.2 0.2 {}
N 20 -180 20 -240 {}
N 320 -180 320 -240 {}
N 40 -150 60 -150 {}
N 60 -150 60 -240 {}
N 340 -150 360 -150 {}
N 360 -150 360 -240 {}
N 20 -240 60 -240 {}
N 60 -240 320 -240 {}
N 320 -240 360 -240 {}
C {lab_pin.sym} 20 -240 0 0 {name=l1 lab=VDD}
N 20 -120 20 -80 {}
N 20 -80 20 -30 {}
N -20 -150 -40 -150 {}
N -40 -150 -40 -80 {}
N -40 -80 20 -80 {}
N 20 -80 260 -80 {}
N 260 -80 260 -150 {}
N 260 -150 280 -150 {}
C {lab_pin.sym} -40 -80 0 0 {name=l2 lab=MIRROR}
N 320 -120 320 -60 {}
N 320 -60 320 -30 {}
N 320 -60 400 -60 {}
C {lab_pin.sym} 400 -60 0 1 {name=l3 lab=OUT1}
T {lvt composite pair, body at the common source} -40 60 0 0 0.3 0.3 {}
C {comp_n.sym} 0 0 0 0 {name=N2}
T {pair, INN side} -200 40 0 0 0.2 0.2 {}
C {comp_n.sym} 300 0 0 0 {name=N1}
T {pair, INP side} 380 40 0 0 0.2 0.2 {}
N -20 0 -60 0 {}
C {lab_pin.sym} -60 0 0 0 {name=l4 lab=INN}
N 280 0 240 0 {}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=INP}
N 20 30 20 100 {}
N 320 30 320 100 {}
N 40 0 60 0 {}
N 60 0 60 100 {}
N 340 0 360 0 {}
N 360 0 360 100 {}
N 20 100 60 100 {}
N 60 100 170 100 {}
N 170 100 320 100 {}
N 320 100 360 100 {}
C {lab_pin.sym} 360 100 0 1 {name=l6 lab=TAIL}
T {Tail} 80 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=M1 L=1 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, two n mirror units, 20 uA} 210 210 0 0 0.2 0.2 {}
N 170 170 170 100 {}
N 130 200 90 200 {}
C {lab_pin.sym} 90 200 0 0 {name=l7 lab=NBIAS}
N 170 230 170 270 {}
N 170 200 210 200 {}
N 210 200 210 270 {}
N 170 270 210 270 {}
C {lab_pin.sym} 170 270 0 0 {name=l8 lab=VSS}
