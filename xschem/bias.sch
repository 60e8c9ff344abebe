v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias lines} -300 -460 0 0 0.4 0.4 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=IREF}
C {opin.sym} -300 -290 0 0 {name=p4 lab=NBIAS}
C {opin.sym} -300 -260 0 0 {name=p5 lab=NCAS}
C {opin.sym} -300 -230 0 0 {name=p6 lab=PBIAS}
C {opin.sym} -300 -200 0 0 {name=p7 lab=PCAS}
T {Every current is a copy of IREF. PCAS hangs on a plain unit and NCAS on PCAS, so if NCAS
starts low, IREF lifts NBIAS until NCAS follows: the lines need no start-up circuit.} -300 -160 0 0 0.2 0.2 {}
T {Reference} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -80 0 0 {name=R1 L=4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -110 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 0 -50 0 1 {name=l2 lab=NBIAS}
C {lab_pin.sym} -20 -80 0 0 {name=l3 lab=VSS}
T {IREF pin apart from NBIAS line} -120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M2 L=1 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l4 lab=IREF}
C {lab_pin.sym} 180 -60 0 0 {name=l5 lab=NCAS}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=REFERENCE}
C {lab_pin.sym} 220 -60 0 1 {name=l7 lab=VSS}
T {n cascode, 2 units wide} 260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M1 L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=REFERENCE}
C {lab_pin.sym} 180 60 0 0 {name=l9 lab=NBIAS}
C {lab_pin.sym} 220 90 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 220 60 0 1 {name=l11 lab=VSS}
T {n unit, Vp-Vs 0.1 V at 10 uA} 260 50 0 0 0.2 0.2 {}
T {PCAS} 460 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M12 L=1 W=1.04 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l13 lab=PCAS}
C {lab_pin.sym} 520 -170 0 1 {name=l14 lab=PCAS}
C {lab_pin.sym} 520 -200 0 1 {name=l15 lab=VDD}
T {PCAS diode, unit Vsd 220 mV} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M3 L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l16 lab=PCAS}
C {lab_pin.sym} 480 60 0 0 {name=l17 lab=NBIAS}
C {lab_pin.sym} 520 90 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 520 60 0 1 {name=l19 lab=VSS}
T {n unit, no cascode: NCAS hangs on it} 560 50 0 0 0.2 0.2 {}
T {PBIAS} 760 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=M6 L=1 W=3.67 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 780 -320 0 0 {name=l21 lab=PBIAS}
C {lab_pin.sym} 820 -290 0 1 {name=l22 lab=SOURCE}
C {lab_pin.sym} 820 -320 0 1 {name=l23 lab=VDD}
T {p unit, Vp-Vs 0.1 V at 10 uA} 860 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M7 L=1 W=14.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l24 lab=SOURCE}
C {lab_pin.sym} 780 -200 0 0 {name=l25 lab=PCAS}
C {lab_pin.sym} 820 -170 0 1 {name=l26 lab=PBIAS}
C {lab_pin.sym} 820 -200 0 1 {name=l27 lab=VDD}
T {p cascode, lvt, 4 units wide} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=M5 L=1 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l28 lab=PBIAS}
C {lab_pin.sym} 780 -60 0 0 {name=l29 lab=NCAS}
C {lab_pin.sym} 820 -30 0 1 {name=l30 lab=SINK}
C {lab_pin.sym} 820 -60 0 1 {name=l31 lab=VSS}
T {n cascode, 2 units wide} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M4 L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l32 lab=SINK}
C {lab_pin.sym} 780 60 0 0 {name=l33 lab=NBIAS}
C {lab_pin.sym} 820 90 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=l35 lab=VSS}
T {n unit} 860 50 0 0 0.2 0.2 {}
T {NCAS} 1160 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -320 0 0 {name=M13 L=1 W=1.04 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -350 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1180 -320 0 0 {name=l37 lab=PCAS}
C {lab_pin.sym} 1220 -290 0 1 {name=l38 lab=NCAS}
C {lab_pin.sym} 1220 -320 0 1 {name=l39 lab=VDD}
T {copy of PCAS diode, feeds NCAS} 1260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -180 0 0 {name=M8 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l40 lab=NCAS}
C {lab_pin.sym} 1180 -180 0 0 {name=l41 lab=NCAS}
C {lab_pin.sym} 1220 -150 0 1 {name=l42 lab=DIODE_1}
C {lab_pin.sym} 1220 -180 0 1 {name=l43 lab=VSS}
T {NCAS diode, unit Vds 220 mV, 1 of 4 in series} 1260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=M9 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l44 lab=DIODE_1}
C {lab_pin.sym} 1180 -60 0 0 {name=l45 lab=NCAS}
C {lab_pin.sym} 1220 -30 0 1 {name=l46 lab=DIODE_2}
C {lab_pin.sym} 1220 -60 0 1 {name=l47 lab=VSS}
T {NCAS diode, unit Vds 220 mV, 2 of 4 in series} 1260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M10 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l48 lab=DIODE_2}
C {lab_pin.sym} 1180 60 0 0 {name=l49 lab=NCAS}
C {lab_pin.sym} 1220 90 0 1 {name=l50 lab=DIODE_3}
C {lab_pin.sym} 1220 60 0 1 {name=l51 lab=VSS}
T {NCAS diode, unit Vds 220 mV, 3 of 4 in series} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=M11 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=l52 lab=DIODE_3}
C {lab_pin.sym} 1180 180 0 0 {name=l53 lab=NCAS}
C {lab_pin.sym} 1220 210 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1220 180 0 1 {name=l55 lab=VSS}
T {NCAS diode, unit Vds 220 mV, 4 of 4 in series} 1260 170 0 0 0.2 0.2 {}
