v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Middle stage} -200 -460 0 0 0.4 0.4 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=OUT1}
C {opin.sym} -200 -290 0 0 {name=p4 lab=GN}
C {opin.sym} -200 -260 0 0 {name=p5 lab=GP}
C {ipin.sym} -200 -230 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} -200 -200 0 0 {name=p7 lab=NCAS}
T {Transconductor and signal mirror} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -360 0 0 {name=MINPUT L=0.5 W=26.38 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=SIGNAL}
C {lab_pin.sym} 80 -360 0 0 {name=l2 lab=OUT1}
C {lab_pin.sym} 120 -360 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -390 0 1 {name=l4 lab=VDD}
T {load's density at 2x its current} 160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -240 0 0 {name=MDIODE L=4 W=13.44 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l5 lab=SIGNAL}
C {lab_pin.sym} 80 -240 0 0 {name=l6 lab=SIGNAL}
C {lab_pin.sym} 120 -240 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -210 0 1 {name=l8 lab=VSS}
T {two n units' density, 4x long: mirror gds} 160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=MMIRROR L=4 W=13.44 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=GN}
C {lab_pin.sym} 280 -240 0 0 {name=l10 lab=SIGNAL}
C {lab_pin.sym} 320 -240 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 -210 0 1 {name=l12 lab=VSS}
T {1:1 with the diode} 360 -250 0 0 0.2 0.2 {}
T {Fixed sink into GN, bypassing the signal mirror} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=MSINKCAS L=1 W=6.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l13 lab=GN}
C {lab_pin.sym} 80 -40 0 0 {name=l14 lab=NCAS}
C {lab_pin.sym} 120 -40 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 -10 0 1 {name=l16 lab=SINK}
T {cascode at the bias density} 160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MSINK L=1 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l17 lab=SINK}
C {lab_pin.sym} 80 80 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 120 80 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 110 0 1 {name=l20 lab=VSS}
T {two n units, half the floating current} 160 70 0 0 0.2 0.2 {}
T {Source into GP: plain and long, so it fits one output Vsg under VDD} 600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -360 0 0 {name=MLOCAL L=2 W=63.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l21 lab=PLOCAL}
C {lab_pin.sym} 680 -360 0 0 {name=l22 lab=PLOCAL}
C {lab_pin.sym} 720 -360 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 720 -390 0 1 {name=l24 lab=VDD}
T {source diode, i_f 2.5} 760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MFEED L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l29 lab=PLOCAL}
C {lab_pin.sym} 680 -120 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 720 -120 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 -90 0 1 {name=l32 lab=VSS}
T {one n unit feeds the diode} 760 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -360 0 0 {name=MSOURCE1 L=2 W=63.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l33 lab=GP}
C {lab_pin.sym} 980 -360 0 0 {name=l34 lab=PLOCAL}
C {lab_pin.sym} 1020 -360 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1020 -390 0 1 {name=l36 lab=VDD}
T {copy of the diode, 1 of 4} 1060 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -360 0 0 {name=MSOURCE2 L=2 W=63.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l37 lab=GP}
C {lab_pin.sym} 1280 -360 0 0 {name=l38 lab=PLOCAL}
C {lab_pin.sym} 1320 -360 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1320 -390 0 1 {name=l40 lab=VDD}
T {copy of the diode, 2 of 4} 1360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -360 0 0 {name=MSOURCE3 L=2 W=63.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l41 lab=GP}
C {lab_pin.sym} 1580 -360 0 0 {name=l42 lab=PLOCAL}
C {lab_pin.sym} 1620 -360 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 -390 0 1 {name=l44 lab=VDD}
T {copy of the diode, 3 of 4} 1660 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -360 0 0 {name=MSOURCE4 L=2 W=63.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l45 lab=GP}
C {lab_pin.sym} 1880 -360 0 0 {name=l46 lab=PLOCAL}
C {lab_pin.sym} 1920 -360 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1920 -390 0 1 {name=l48 lab=VDD}
T {copy of the diode, 4 of 4} 1960 -370 0 0 0.2 0.2 {}
