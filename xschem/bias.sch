v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias lines} -300 -560 0 0 0.4 0.4 {}
C {iopin.sym} -300 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=IREF}
C {ipin.sym} -300 -390 0 0 {name=p4 lab=EN}
C {opin.sym} -300 -360 0 0 {name=p5 lab=NBIAS}
C {opin.sym} -300 -330 0 0 {name=p6 lab=NCAS}
C {opin.sym} -300 -300 0 0 {name=p7 lab=PBIAS}
C {opin.sym} -300 -270 0 0 {name=p8 lab=PCAS}
C {opin.sym} -300 -240 0 0 {name=p9 lab=PD}
T {Every current is a copy of IREF. PCAS hangs on a plain unit and NCAS on PCAS, so if NCAS
starts low, IREF lifts NBIAS until NCAS follows: the lines need no start-up circuit.
With EN low, IREF is diverted to VSS and every line is held at its off rail.} -300 -200 0 0 0.2 0.2 {}
T {Reference} -40 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -250 0 0 {name=R1 L=4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -250 0 0 {name=l1 lab=VSS}
T {IREF pin apart from NBIAS line} 20 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -150 0 0 {name=M2 L=1 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -150 0 1 {name=l2 lab=VSS}
T {n cascode, 2 units wide} 200 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -60 0 0 {name=M1 L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 180 0 0 1 {name=l4 lab=VSS}
T {n unit, Vp-Vs 0.1 V at 10 uA} 200 -80 0 0 0.2 0.2 {}
N 0 -280 0 -320 {lab=IREF}
N 0 -320 180 -320 {lab=IREF}
N 180 -320 180 -180 {lab=IREF}
N 180 -120 180 -90 {lab=REFERENCE}
N 180 -30 180 0 {lab=VSS}
N 0 -220 0 -60 {lab=NBIAS}
N 0 -60 140 -60 {lab=NBIAS}
N 100 -150 140 -150 {lab=NCAS}
C {lab_pin.sym} 100 -150 0 0 {name=l5 lab=NCAS}
C {lab_pin.sym} 0 -60 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} -40 -320 0 0 {name=l7 lab=IREF}
N -40 -320 0 -320 {lab=IREF}
T {Power-down: IREF to VSS} 320 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MDIVERT L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 420 -120 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 360 -150 0 0 {name=l10 lab=PD}
N 360 -150 380 -150 {lab=PD}
N 180 -320 420 -320 {lab=IREF}
N 420 -320 420 -180 {lab=IREF}
T {IREF to VSS while EN is low} 440 -170 0 0 0.2 0.2 {}
T {PCAS} 640 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -450 0 0 {name=M12 L=1 W=4.76 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -480 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 720 -450 0 1 {name=l12 lab=VDD}
T {PCAS diode, p unit} 740 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=M3 L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 720 -120 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 680 -150 0 0 {name=l15 lab=NBIAS}
T {n unit, no cascode: NCAS hangs on it} 740 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -450 0 0 {name=MPCASOFF L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -480 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 880 -450 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 840 -450 0 0 {name=l18 lab=EN}
T {to VDD while EN is low} 900 -470 0 0 0.2 0.2 {}
N 720 -420 720 -320 {lab=PCAS}
N 720 -320 720 -180 {lab=PCAS}
N 680 -450 660 -450 {lab=PCAS}
N 660 -450 660 -320 {lab=PCAS}
N 660 -320 720 -320 {lab=PCAS}
N 880 -420 880 -320 {lab=PCAS}
N 720 -320 880 -320 {lab=PCAS}
N 880 -320 940 -320 {lab=PCAS}
C {lab_pin.sym} 940 -320 0 1 {name=l19 lab=PCAS}
T {PBIAS} 1100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -450 0 0 {name=M6 L=1 W=4.76 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1220 -450 0 1 {name=l21 lab=VDD}
T {p diode, lvt, Vp-Vs 0.1 V at 10 uA; no cascode, whose room its short Vsg leaves too little of when hot} 1240 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M5 L=1 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1180 -150 0 0 {name=l25 lab=NCAS}
T {n cascode, 2 units wide} 1240 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=M4 L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -60 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1180 -60 0 0 {name=l28 lab=NBIAS}
T {n unit} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -290 0 0 {name=MPBIASOFF L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -320 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1380 -290 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1340 -290 0 0 {name=l31 lab=EN}
T {to VDD while EN is low} 1400 -310 0 0 0.2 0.2 {}
N 1220 -420 1220 -240 {lab=PBIAS}
N 1220 -240 1220 -180 {lab=PBIAS}
N 1220 -120 1220 -90 {lab=SINK}
N 1220 -30 1220 0 {lab=VSS}
N 1180 -450 1140 -450 {lab=PBIAS}
N 1140 -450 1140 -240 {lab=PBIAS}
N 1140 -240 1220 -240 {lab=PBIAS}
N 1220 -240 1380 -240 {lab=PBIAS}
N 1380 -260 1380 -240 {lab=PBIAS}
N 1380 -240 1440 -240 {lab=PBIAS}
C {lab_pin.sym} 1440 -240 0 1 {name=l32 lab=PBIAS}
T {NCAS} 1600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -450 0 0 {name=M13 L=1 W=4.76 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -480 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1720 -450 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1680 -450 0 0 {name=l35 lab=PCAS}
T {copy of PCAS diode, feeds NCAS} 1740 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -310 0 0 {name=M8 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -310 0 1 {name=l36 lab=VSS}
T {NCAS diode, unit Vds 220 mV, 1 of 4 in series} 1740 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -220 0 0 {name=M9 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -220 0 1 {name=l37 lab=VSS}
T {NCAS diode, unit Vds 220 mV, 2 of 4 in series} 1740 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -130 0 0 {name=M10 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l38 lab=VSS}
T {NCAS diode, unit Vds 220 mV, 3 of 4 in series} 1740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -40 0 0 {name=M11 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -40 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1720 -10 0 1 {name=l40 lab=VSS}
T {NCAS diode, unit Vds 220 mV, 4 of 4 in series} 1740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -340 0 0 {name=MNCASOFF L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -340 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2020 -310 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1980 -340 0 0 {name=l43 lab=PD}
T {to VSS while EN is low} 2040 -360 0 0 0.2 0.2 {}
N 1720 -420 1720 -380 {lab=NCAS}
N 1720 -380 1720 -340 {lab=NCAS}
N 1720 -280 1720 -250 {lab=DIODE_1}
N 1720 -190 1720 -160 {lab=DIODE_2}
N 1720 -100 1720 -70 {lab=DIODE_3}
N 1640 -380 1720 -380 {lab=NCAS}
N 1640 -380 1640 -310 {lab=NCAS}
N 1640 -310 1640 -220 {lab=NCAS}
N 1640 -220 1640 -130 {lab=NCAS}
N 1640 -130 1640 -40 {lab=NCAS}
N 1640 -310 1680 -310 {lab=NCAS}
N 1640 -220 1680 -220 {lab=NCAS}
N 1640 -130 1680 -130 {lab=NCAS}
N 1640 -40 1680 -40 {lab=NCAS}
N 1720 -380 2020 -380 {lab=NCAS}
N 2020 -380 2020 -370 {lab=NCAS}
N 2020 -380 2080 -380 {lab=NCAS}
C {lab_pin.sym} 2080 -380 0 1 {name=l44 lab=NCAS}
T {EN inverter} 2300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -450 0 0 {name=MINVP L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -480 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2420 -450 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -330 0 0 {name=MINVN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2420 -300 0 1 {name=l48 lab=VSS}
T {makes PD} 2460 -400 0 0 0.2 0.2 {}
N 2420 -420 2420 -390 {lab=PD}
N 2420 -390 2420 -360 {lab=PD}
N 2420 -390 2500 -390 {lab=PD}
C {lab_pin.sym} 2500 -390 0 1 {name=l49 lab=PD}
N 2380 -450 2340 -450 {lab=EN}
N 2340 -450 2340 -390 {lab=EN}
N 2340 -390 2340 -330 {lab=EN}
N 2340 -330 2380 -330 {lab=EN}
N 2280 -390 2340 -390 {lab=EN}
C {lab_pin.sym} 2280 -390 0 0 {name=l50 lab=EN}
C {lab_wire.sym} 180 -105 0 0 {name=l51 lab=REFERENCE}
C {lab_wire.sym} 1220 -105 0 0 {name=l53 lab=SINK}
C {lab_wire.sym} 1720 -265 0 0 {name=l54 lab=DIODE_1}
C {lab_wire.sym} 1720 -175 0 0 {name=l55 lab=DIODE_2}
C {lab_wire.sym} 1720 -85 0 0 {name=l56 lab=DIODE_3}
