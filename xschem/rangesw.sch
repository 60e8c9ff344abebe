v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Range switch} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=RANGE}
C {iopin.sym} -200 -130 0 0 {name=p4 lab=TAPA}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=TAPB}
C {iopin.sym} -200 -70 0 0 {name=p6 lab=INN}
T {The n bodies sit at VSS and the p wells at VDD, so the open gate's junctions at INN
stay reverse-biased however far its tap swings.} -200 -30 0 0 0.2 0.2 {}
T {Range complement} -200 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 60 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -80 60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -120 60 0 0 {name=l3 lab=RANGE}
C {lab_pin.sym} -80 90 0 1 {name=l4 lab=RANGE_BAR}
T {static gate load only} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 180 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 150 0 1 {name=l5 lab=RANGE_BAR}
C {lab_pin.sym} -120 180 0 0 {name=l6 lab=RANGE}
C {lab_pin.sym} -80 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 210 0 1 {name=l8 lab=VSS}
T {static gate load only} -40 170 0 0 0.2 0.2 {}
T {Gate A, gain -4} 200 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -180 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l9 lab=INN}
C {lab_pin.sym} 280 -180 0 0 {name=l10 lab=RANGE}
C {lab_pin.sym} 320 -180 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 -150 0 1 {name=l12 lab=TAPA}
T {phase margin at ss cold, body at VSS} 360 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=M2 L=0.5 W=6.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l13 lab=TAPA}
C {lab_pin.sym} 280 -60 0 0 {name=l14 lab=RANGE_BAR}
C {lab_pin.sym} 320 -60 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -30 0 1 {name=l16 lab=INN}
T {3.1x n: equal halves at VCM, well at VDD} 360 -70 0 0 0.2 0.2 {}
T {Gate B, gain -1} 200 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 140 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 110 0 1 {name=l17 lab=INN}
C {lab_pin.sym} 280 140 0 0 {name=l18 lab=RANGE_BAR}
C {lab_pin.sym} 320 140 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 170 0 1 {name=l20 lab=TAPB}
T {phase margin at ss cold, body at VSS} 360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=M4 L=0.5 W=6.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=TAPB}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=RANGE}
C {lab_pin.sym} 320 260 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 320 290 0 1 {name=l24 lab=INN}
T {3.1x n: equal halves at VCM, well at VDD} 360 250 0 0 0.2 0.2 {}
