v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chopper driver} -500 -700 0 0 0.4 0.4 {}
C {iopin.sym} -500 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -590 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -560 0 0 {name=p3 lab=STATE}
C {opin.sym} -500 -530 0 0 {name=p4 lab=IN0}
C {opin.sym} -500 -500 0 0 {name=p5 lab=IN1}
C {opin.sym} -500 -470 0 0 {name=p6 lab=DRAIN0B}
C {opin.sym} -500 -440 0 0 {name=p7 lab=DRAIN1B}
T {Each level of STATE has one DC state: phase 0 with STATE low, phase 1 with it high.
A toggle first opens the input chopper (S0), makes the new drain phase (S1), breaks the old
one (S2) and closes the input chopper on the new phase (S3). The input gates also read both
drain-phase lines back, so they close only while the drains sit exactly in their own phase.} -500 -300 0 0 0.2 0.2 {}
T {Input buffer} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -600 0 0 {name=MBUF1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 60 -630 60 -650 {}
C {lab_pin.sym} 60 -650 0 1 {name=l1 lab=VDD}
N 60 -600 90 -600 {}
C {lab_pin.sym} 90 -600 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 -500 0 0 {name=MBUF1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 60 -470 60 -450 {}
C {lab_pin.sym} 60 -450 0 1 {name=l3 lab=VSS}
N 60 -500 90 -500 {}
C {lab_pin.sym} 90 -500 0 1 {name=l4 lab=VSS}
N 60 -570 60 -550 {}
N 60 -550 60 -530 {}
C {lab_pin.sym} 60 -550 0 1 {name=l5 lab=SB}
N 20 -600 0 -600 {}
N 0 -600 0 -550 {}
N 0 -550 0 -500 {}
N 0 -500 20 -500 {}
C {lab_pin.sym} 0 -550 0 0 {name=l6 lab=STATE}
T {STATE inverter, one gate load on the pin} 90 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -600 0 0 {name=MBUF2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 260 -630 260 -650 {}
C {lab_pin.sym} 260 -650 0 1 {name=l7 lab=VDD}
N 260 -600 290 -600 {}
C {lab_pin.sym} 290 -600 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -500 0 0 {name=MBUF2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 -470 260 -450 {}
C {lab_pin.sym} 260 -450 0 1 {name=l9 lab=VSS}
N 260 -500 290 -500 {}
C {lab_pin.sym} 290 -500 0 1 {name=l10 lab=VSS}
N 260 -570 260 -550 {}
N 260 -550 260 -530 {}
C {lab_pin.sym} 260 -550 0 1 {name=l11 lab=S0}
N 220 -600 200 -600 {}
N 200 -600 200 -550 {}
N 200 -550 200 -500 {}
N 200 -500 220 -500 {}
C {lab_pin.sym} 200 -550 0 0 {name=l12 lab=SB}
T {S0 to the chain and the input-phase gates} 290 -640 0 0 0.2 0.2 {}
T {Delay chain: a starved inverter into a MIM plate, then a plain inverter} 600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -600 0 0 {name=MDEL1P L=2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 660 -630 660 -650 {}
C {lab_pin.sym} 660 -650 0 1 {name=l13 lab=VDD}
N 660 -600 690 -600 {}
C {lab_pin.sym} 690 -600 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 -500 0 0 {name=MDEL1N L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 660 -470 660 -450 {}
C {lab_pin.sym} 660 -450 0 1 {name=l15 lab=VSS}
N 660 -500 690 -500 {}
C {lab_pin.sym} 690 -500 0 1 {name=l16 lab=VSS}
N 660 -570 660 -550 {}
N 660 -550 660 -530 {}
C {lab_pin.sym} 660 -550 0 1 {name=l17 lab=X1}
N 620 -600 600 -600 {}
N 600 -600 600 -550 {}
N 600 -550 600 -500 {}
N 600 -500 620 -500 {}
C {lab_pin.sym} 600 -550 0 0 {name=l18 lab=S0}
T {starved stage 1: its current into the plate sets the delay} 690 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -450 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N 760 -480 760 -500 {}
C {lab_pin.sym} 760 -500 0 1 {name=l19 lab=X1}
N 760 -420 760 -400 {}
C {lab_pin.sym} 760 -400 0 1 {name=l20 lab=VSS}
T {stage 1 plate, about 75 fF} 790 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -600 0 0 {name=MRES1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 960 -630 960 -650 {}
C {lab_pin.sym} 960 -650 0 1 {name=l21 lab=VDD}
N 960 -600 990 -600 {}
C {lab_pin.sym} 990 -600 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 -500 0 0 {name=MRES1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 -470 960 -450 {}
C {lab_pin.sym} 960 -450 0 1 {name=l23 lab=VSS}
N 960 -500 990 -500 {}
C {lab_pin.sym} 990 -500 0 1 {name=l24 lab=VSS}
N 960 -570 960 -550 {}
N 960 -550 960 -530 {}
C {lab_pin.sym} 960 -550 0 1 {name=l25 lab=S1}
N 920 -600 900 -600 {}
N 900 -600 900 -550 {}
N 900 -550 900 -500 {}
N 900 -500 920 -500 {}
C {lab_pin.sym} 900 -550 0 0 {name=l26 lab=X1}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -600 0 0 {name=MDEL2P L=2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1180 -630 1180 -650 {}
C {lab_pin.sym} 1180 -650 0 1 {name=l27 lab=VDD}
N 1180 -600 1210 -600 {}
C {lab_pin.sym} 1210 -600 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -500 0 0 {name=MDEL2N L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1180 -470 1180 -450 {}
C {lab_pin.sym} 1180 -450 0 1 {name=l29 lab=VSS}
N 1180 -500 1210 -500 {}
C {lab_pin.sym} 1210 -500 0 1 {name=l30 lab=VSS}
N 1180 -570 1180 -550 {}
N 1180 -550 1180 -530 {}
C {lab_pin.sym} 1180 -550 0 1 {name=l31 lab=X2}
N 1140 -600 1120 -600 {}
N 1120 -600 1120 -550 {}
N 1120 -550 1120 -500 {}
N 1120 -500 1140 -500 {}
C {lab_pin.sym} 1120 -550 0 0 {name=l32 lab=S1}
T {starved stage 2: its current into the plate sets the delay} 1210 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -450 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N 1280 -480 1280 -500 {}
C {lab_pin.sym} 1280 -500 0 1 {name=l33 lab=X2}
N 1280 -420 1280 -400 {}
C {lab_pin.sym} 1280 -400 0 1 {name=l34 lab=VSS}
T {stage 2 plate, about 75 fF} 1310 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -600 0 0 {name=MRES2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1480 -630 1480 -650 {}
C {lab_pin.sym} 1480 -650 0 1 {name=l35 lab=VDD}
N 1480 -600 1510 -600 {}
C {lab_pin.sym} 1510 -600 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -500 0 0 {name=MRES2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1480 -470 1480 -450 {}
C {lab_pin.sym} 1480 -450 0 1 {name=l37 lab=VSS}
N 1480 -500 1510 -500 {}
C {lab_pin.sym} 1510 -500 0 1 {name=l38 lab=VSS}
N 1480 -570 1480 -550 {}
N 1480 -550 1480 -530 {}
C {lab_pin.sym} 1480 -550 0 1 {name=l39 lab=S2}
N 1440 -600 1420 -600 {}
N 1420 -600 1420 -550 {}
N 1420 -550 1420 -500 {}
N 1420 -500 1440 -500 {}
C {lab_pin.sym} 1420 -550 0 0 {name=l40 lab=X2}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -600 0 0 {name=MDEL3P L=2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1700 -630 1700 -650 {}
C {lab_pin.sym} 1700 -650 0 1 {name=l41 lab=VDD}
N 1700 -600 1730 -600 {}
C {lab_pin.sym} 1730 -600 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -500 0 0 {name=MDEL3N L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1700 -470 1700 -450 {}
C {lab_pin.sym} 1700 -450 0 1 {name=l43 lab=VSS}
N 1700 -500 1730 -500 {}
C {lab_pin.sym} 1730 -500 0 1 {name=l44 lab=VSS}
N 1700 -570 1700 -550 {}
N 1700 -550 1700 -530 {}
C {lab_pin.sym} 1700 -550 0 1 {name=l45 lab=X3}
N 1660 -600 1640 -600 {}
N 1640 -600 1640 -550 {}
N 1640 -550 1640 -500 {}
N 1640 -500 1660 -500 {}
C {lab_pin.sym} 1640 -550 0 0 {name=l46 lab=S2}
T {starved stage 3: its current into the plate sets the delay} 1730 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -450 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N 1800 -480 1800 -500 {}
C {lab_pin.sym} 1800 -500 0 1 {name=l47 lab=X3}
N 1800 -420 1800 -400 {}
C {lab_pin.sym} 1800 -400 0 1 {name=l48 lab=VSS}
T {stage 3 plate, about 75 fF} 1830 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -600 0 0 {name=MRES3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2000 -630 2000 -650 {}
C {lab_pin.sym} 2000 -650 0 1 {name=l49 lab=VDD}
N 2000 -600 2030 -600 {}
C {lab_pin.sym} 2030 -600 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -500 0 0 {name=MRES3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2000 -470 2000 -450 {}
C {lab_pin.sym} 2000 -450 0 1 {name=l51 lab=VSS}
N 2000 -500 2030 -500 {}
C {lab_pin.sym} 2030 -500 0 1 {name=l52 lab=VSS}
N 2000 -570 2000 -550 {}
N 2000 -550 2000 -530 {}
C {lab_pin.sym} 2000 -550 0 1 {name=l53 lab=S3}
N 1960 -600 1940 -600 {}
N 1940 -600 1940 -550 {}
N 1940 -550 1940 -500 {}
N 1940 -500 1960 -500 {}
C {lab_pin.sym} 1940 -550 0 0 {name=l54 lab=X3}
T {restore each stage's edge} 940 -640 0 0 0.2 0.2 {}
T {S1 and S2 inverted} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -200 0 0 {name=MINV1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 60 -230 60 -250 {}
C {lab_pin.sym} 60 -250 0 1 {name=l55 lab=VDD}
N 60 -200 90 -200 {}
C {lab_pin.sym} 90 -200 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 -100 0 0 {name=MINV1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 60 -70 60 -50 {}
C {lab_pin.sym} 60 -50 0 1 {name=l57 lab=VSS}
N 60 -100 90 -100 {}
C {lab_pin.sym} 90 -100 0 1 {name=l58 lab=VSS}
N 60 -170 60 -150 {}
N 60 -150 60 -130 {}
C {lab_pin.sym} 60 -150 0 1 {name=l59 lab=S1B}
N 20 -200 0 -200 {}
N 0 -200 0 -150 {}
N 0 -150 0 -100 {}
N 0 -100 20 -100 {}
C {lab_pin.sym} 0 -150 0 0 {name=l60 lab=S1}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=MINV2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 260 -230 260 -250 {}
C {lab_pin.sym} 260 -250 0 1 {name=l61 lab=VDD}
N 260 -200 290 -200 {}
C {lab_pin.sym} 290 -200 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 0 {name=MINV2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 -70 260 -50 {}
C {lab_pin.sym} 260 -50 0 1 {name=l63 lab=VSS}
N 260 -100 290 -100 {}
C {lab_pin.sym} 290 -100 0 1 {name=l64 lab=VSS}
N 260 -170 260 -150 {}
N 260 -150 260 -130 {}
C {lab_pin.sym} 260 -150 0 1 {name=l65 lab=S2B}
N 220 -200 200 -200 {}
N 200 -200 200 -150 {}
N 200 -150 200 -100 {}
N 200 -100 220 -100 {}
C {lab_pin.sym} 200 -150 0 0 {name=l66 lab=S2}
T {S1 inverted for phase 1} 40 -240 0 0 0.2 0.2 {}
T {Drain phases: make on S1, break on S2} 600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=MNAND0P1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 660 -170 660 -150 {}
C {lab_pin.sym} 660 -150 0 1 {name=l67 lab=ON0}
N 620 -200 580 -200 {}
C {lab_pin.sym} 580 -200 0 0 {name=l68 lab=S1}
N 660 -230 660 -250 {}
C {lab_pin.sym} 660 -250 0 1 {name=l69 lab=VDD}
N 660 -200 690 -200 {}
C {lab_pin.sym} 690 -200 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MNAND0P2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 820 -170 820 -150 {}
C {lab_pin.sym} 820 -150 0 1 {name=l71 lab=ON0}
N 780 -200 740 -200 {}
C {lab_pin.sym} 740 -200 0 0 {name=l72 lab=S2}
N 820 -230 820 -250 {}
C {lab_pin.sym} 820 -250 0 1 {name=l73 lab=VDD}
N 820 -200 850 -200 {}
C {lab_pin.sym} 850 -200 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 -40 0 0 {name=MNAND0N1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 660 -70 660 -90 {}
C {lab_pin.sym} 660 -90 0 1 {name=l75 lab=ON0}
N 620 -40 580 -40 {}
C {lab_pin.sym} 580 -40 0 0 {name=l76 lab=S1}
N 660 -10 660 10 {}
C {lab_pin.sym} 660 10 0 1 {name=l77 lab=MID0}
N 660 -40 690 -40 {}
C {lab_pin.sym} 690 -40 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MNAND0N2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 660 70 660 50 {}
C {lab_pin.sym} 660 50 0 1 {name=l79 lab=MID0}
N 620 100 580 100 {}
C {lab_pin.sym} 580 100 0 0 {name=l80 lab=S2}
N 660 130 660 150 {}
C {lab_pin.sym} 660 150 0 1 {name=l81 lab=VSS}
N 660 100 690 100 {}
C {lab_pin.sym} 690 100 0 1 {name=l82 lab=VSS}
T {phase 0 drain NAND, series half, twice the unit} 720 60 0 0 0.2 0.2 {}
T {phase 0 drain NAND, parallel half} 720 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=MDRV0P L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1100 -230 1100 -250 {}
C {lab_pin.sym} 1100 -250 0 1 {name=l83 lab=VDD}
N 1100 -200 1130 -200 {}
C {lab_pin.sym} 1130 -200 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -100 0 0 {name=MDRV0N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1100 -70 1100 -50 {}
C {lab_pin.sym} 1100 -50 0 1 {name=l85 lab=VSS}
N 1100 -100 1130 -100 {}
C {lab_pin.sym} 1130 -100 0 1 {name=l86 lab=VSS}
N 1100 -170 1100 -150 {}
N 1100 -150 1100 -130 {}
C {lab_pin.sym} 1100 -150 0 1 {name=l87 lab=DRAIN0B}
N 1060 -200 1040 -200 {}
N 1040 -200 1040 -150 {}
N 1040 -150 1040 -100 {}
N 1040 -100 1060 -100 {}
C {lab_pin.sym} 1040 -150 0 0 {name=l88 lab=ON0}
T {DRAIN0B driver, four drain switches in about 1 ns} 1030 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MNAND1P1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1420 -170 1420 -150 {}
C {lab_pin.sym} 1420 -150 0 1 {name=l89 lab=ON1}
N 1380 -200 1340 -200 {}
C {lab_pin.sym} 1340 -200 0 0 {name=l90 lab=S1B}
N 1420 -230 1420 -250 {}
C {lab_pin.sym} 1420 -250 0 1 {name=l91 lab=VDD}
N 1420 -200 1450 -200 {}
C {lab_pin.sym} 1450 -200 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -200 0 0 {name=MNAND1P2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1580 -170 1580 -150 {}
C {lab_pin.sym} 1580 -150 0 1 {name=l93 lab=ON1}
N 1540 -200 1500 -200 {}
C {lab_pin.sym} 1500 -200 0 0 {name=l94 lab=S2B}
N 1580 -230 1580 -250 {}
C {lab_pin.sym} 1580 -250 0 1 {name=l95 lab=VDD}
N 1580 -200 1610 -200 {}
C {lab_pin.sym} 1610 -200 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MNAND1N1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1420 -70 1420 -90 {}
C {lab_pin.sym} 1420 -90 0 1 {name=l97 lab=ON1}
N 1380 -40 1340 -40 {}
C {lab_pin.sym} 1340 -40 0 0 {name=l98 lab=S1B}
N 1420 -10 1420 10 {}
C {lab_pin.sym} 1420 10 0 1 {name=l99 lab=MID1}
N 1420 -40 1450 -40 {}
C {lab_pin.sym} 1450 -40 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNAND1N2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1420 70 1420 50 {}
C {lab_pin.sym} 1420 50 0 1 {name=l101 lab=MID1}
N 1380 100 1340 100 {}
C {lab_pin.sym} 1340 100 0 0 {name=l102 lab=S2B}
N 1420 130 1420 150 {}
C {lab_pin.sym} 1420 150 0 1 {name=l103 lab=VSS}
N 1420 100 1450 100 {}
C {lab_pin.sym} 1450 100 0 1 {name=l104 lab=VSS}
T {phase 1 drain NAND, series half, twice the unit} 1480 60 0 0 0.2 0.2 {}
T {phase 1 drain NAND, parallel half} 1480 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -200 0 0 {name=MDRV1P L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1860 -230 1860 -250 {}
C {lab_pin.sym} 1860 -250 0 1 {name=l105 lab=VDD}
N 1860 -200 1890 -200 {}
C {lab_pin.sym} 1890 -200 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -100 0 0 {name=MDRV1N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1860 -70 1860 -50 {}
C {lab_pin.sym} 1860 -50 0 1 {name=l107 lab=VSS}
N 1860 -100 1890 -100 {}
C {lab_pin.sym} 1890 -100 0 1 {name=l108 lab=VSS}
N 1860 -170 1860 -150 {}
N 1860 -150 1860 -130 {}
C {lab_pin.sym} 1860 -150 0 1 {name=l109 lab=DRAIN1B}
N 1820 -200 1800 -200 {}
N 1800 -200 1800 -150 {}
N 1800 -150 1800 -100 {}
N 1800 -100 1820 -100 {}
C {lab_pin.sym} 1800 -150 0 0 {name=l110 lab=ON1}
T {DRAIN1B driver, four drain switches in about 1 ns} 1790 -240 0 0 0.2 0.2 {}
T {Drain phase 1 read back} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 200 0 0 {name=MSEEN1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 60 170 60 150 {}
C {lab_pin.sym} 60 150 0 1 {name=l111 lab=VDD}
N 60 200 90 200 {}
C {lab_pin.sym} 90 200 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 300 0 0 {name=MSEEN1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 60 330 60 350 {}
C {lab_pin.sym} 60 350 0 1 {name=l113 lab=VSS}
N 60 300 90 300 {}
C {lab_pin.sym} 90 300 0 1 {name=l114 lab=VSS}
N 60 230 60 250 {}
N 60 250 60 270 {}
C {lab_pin.sym} 60 250 0 1 {name=l115 lab=SEEN1}
N 20 200 0 200 {}
N 0 200 0 250 {}
N 0 250 0 300 {}
N 0 300 20 300 {}
C {lab_pin.sym} 0 250 0 0 {name=l116 lab=DRAIN1B}
T {reads DRAIN1B back} 90 160 0 0 0.2 0.2 {}
T {Input phase 1: NAND4 of S0, S3, DRAIN0B and SEEN1} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 560 0 0 {name=MCLOSE1P1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 60 590 60 610 {}
C {lab_pin.sym} 60 610 0 1 {name=l117 lab=IN1B}
N 20 560 -20 560 {}
C {lab_pin.sym} -20 560 0 0 {name=l118 lab=S0}
N 60 530 60 510 {}
C {lab_pin.sym} 60 510 0 1 {name=l119 lab=VDD}
N 60 560 90 560 {}
C {lab_pin.sym} 90 560 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 720 0 0 {name=MCLOSE1N1 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 60 690 60 670 {}
C {lab_pin.sym} 60 670 0 1 {name=l121 lab=IN1B}
N 20 720 -20 720 {}
C {lab_pin.sym} -20 720 0 0 {name=l122 lab=S0}
N 60 750 60 770 {}
C {lab_pin.sym} 60 770 0 1 {name=l123 lab=CLOSE1MID1}
N 60 720 90 720 {}
C {lab_pin.sym} 90 720 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 560 0 0 {name=MCLOSE1P2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 260 590 260 610 {}
C {lab_pin.sym} 260 610 0 1 {name=l125 lab=IN1B}
N 220 560 180 560 {}
C {lab_pin.sym} 180 560 0 0 {name=l126 lab=S3}
N 260 530 260 510 {}
C {lab_pin.sym} 260 510 0 1 {name=l127 lab=VDD}
N 260 560 290 560 {}
C {lab_pin.sym} 290 560 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 720 0 0 {name=MCLOSE1N2 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 690 260 670 {}
C {lab_pin.sym} 260 670 0 1 {name=l129 lab=CLOSE1MID1}
N 220 720 180 720 {}
C {lab_pin.sym} 180 720 0 0 {name=l130 lab=S3}
N 260 750 260 770 {}
C {lab_pin.sym} 260 770 0 1 {name=l131 lab=CLOSE1MID2}
N 260 720 290 720 {}
C {lab_pin.sym} 290 720 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 560 0 0 {name=MCLOSE1P3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 460 590 460 610 {}
C {lab_pin.sym} 460 610 0 1 {name=l133 lab=IN1B}
N 420 560 380 560 {}
C {lab_pin.sym} 380 560 0 0 {name=l134 lab=DRAIN0B}
N 460 530 460 510 {}
C {lab_pin.sym} 460 510 0 1 {name=l135 lab=VDD}
N 460 560 490 560 {}
C {lab_pin.sym} 490 560 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 720 0 0 {name=MCLOSE1N3 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 690 460 670 {}
C {lab_pin.sym} 460 670 0 1 {name=l137 lab=CLOSE1MID2}
N 420 720 380 720 {}
C {lab_pin.sym} 380 720 0 0 {name=l138 lab=DRAIN0B}
N 460 750 460 770 {}
C {lab_pin.sym} 460 770 0 1 {name=l139 lab=CLOSE1MID3}
N 460 720 490 720 {}
C {lab_pin.sym} 490 720 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 560 0 0 {name=MCLOSE1P4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 660 590 660 610 {}
C {lab_pin.sym} 660 610 0 1 {name=l141 lab=IN1B}
N 620 560 580 560 {}
C {lab_pin.sym} 580 560 0 0 {name=l142 lab=SEEN1}
N 660 530 660 510 {}
C {lab_pin.sym} 660 510 0 1 {name=l143 lab=VDD}
N 660 560 690 560 {}
C {lab_pin.sym} 690 560 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=MCLOSE1N4 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 660 690 660 670 {}
C {lab_pin.sym} 660 670 0 1 {name=l145 lab=CLOSE1MID3}
N 620 720 580 720 {}
C {lab_pin.sym} 580 720 0 0 {name=l146 lab=SEEN1}
N 660 750 660 770 {}
C {lab_pin.sym} 660 770 0 1 {name=l147 lab=VSS}
N 660 720 690 720 {}
C {lab_pin.sym} 690 720 0 1 {name=l148 lab=VSS}
T {IN1B NAND4, series half, four times the unit} 40 800 0 0 0.2 0.2 {}
T {IN1B NAND4, parallel half: opens fast} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=MOUT1P L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 530 920 510 {}
C {lab_pin.sym} 920 510 0 1 {name=l149 lab=VDD}
N 920 560 950 560 {}
C {lab_pin.sym} 950 560 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=MOUT1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 690 920 710 {}
C {lab_pin.sym} 920 710 0 1 {name=l151 lab=VSS}
N 920 660 950 660 {}
C {lab_pin.sym} 950 660 0 1 {name=l152 lab=VSS}
N 920 590 920 610 {}
N 920 610 920 630 {}
C {lab_pin.sym} 920 610 0 1 {name=l153 lab=IN1}
N 880 560 860 560 {}
N 860 560 860 610 {}
N 860 610 860 660 {}
N 860 660 880 660 {}
C {lab_pin.sym} 860 610 0 0 {name=l154 lab=IN1B}
T {IN1 from IN1B, two input switches} 950 520 0 0 0.2 0.2 {}
T {Input phase 0: NOR4 of the same, driving IN0} 1300 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 560 0 0 {name=MCLOSE0P1 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1360 590 1360 610 {}
C {lab_pin.sym} 1360 610 0 1 {name=l155 lab=CLOSE0MID1}
N 1320 560 1280 560 {}
C {lab_pin.sym} 1280 560 0 0 {name=l156 lab=S0}
N 1360 530 1360 510 {}
C {lab_pin.sym} 1360 510 0 1 {name=l157 lab=VDD}
N 1360 560 1390 560 {}
C {lab_pin.sym} 1390 560 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 720 0 0 {name=MCLOSE0N1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1360 690 1360 670 {}
C {lab_pin.sym} 1360 670 0 1 {name=l159 lab=IN0}
N 1320 720 1280 720 {}
C {lab_pin.sym} 1280 720 0 0 {name=l160 lab=S0}
N 1360 750 1360 770 {}
C {lab_pin.sym} 1360 770 0 1 {name=l161 lab=VSS}
N 1360 720 1390 720 {}
C {lab_pin.sym} 1390 720 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1540 560 0 0 {name=MCLOSE0P2 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1560 590 1560 610 {}
C {lab_pin.sym} 1560 610 0 1 {name=l163 lab=CLOSE0MID2}
N 1520 560 1480 560 {}
C {lab_pin.sym} 1480 560 0 0 {name=l164 lab=S3}
N 1560 530 1560 510 {}
C {lab_pin.sym} 1560 510 0 1 {name=l165 lab=CLOSE0MID1}
N 1560 560 1590 560 {}
C {lab_pin.sym} 1590 560 0 1 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 720 0 0 {name=MCLOSE0N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1560 690 1560 670 {}
C {lab_pin.sym} 1560 670 0 1 {name=l167 lab=IN0}
N 1520 720 1480 720 {}
C {lab_pin.sym} 1480 720 0 0 {name=l168 lab=S3}
N 1560 750 1560 770 {}
C {lab_pin.sym} 1560 770 0 1 {name=l169 lab=VSS}
N 1560 720 1590 720 {}
C {lab_pin.sym} 1590 720 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1740 560 0 0 {name=MCLOSE0P3 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1760 590 1760 610 {}
C {lab_pin.sym} 1760 610 0 1 {name=l171 lab=CLOSE0MID3}
N 1720 560 1680 560 {}
C {lab_pin.sym} 1680 560 0 0 {name=l172 lab=DRAIN0B}
N 1760 530 1760 510 {}
C {lab_pin.sym} 1760 510 0 1 {name=l173 lab=CLOSE0MID2}
N 1760 560 1790 560 {}
C {lab_pin.sym} 1790 560 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1740 720 0 0 {name=MCLOSE0N3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1760 690 1760 670 {}
C {lab_pin.sym} 1760 670 0 1 {name=l175 lab=IN0}
N 1720 720 1680 720 {}
C {lab_pin.sym} 1680 720 0 0 {name=l176 lab=DRAIN0B}
N 1760 750 1760 770 {}
C {lab_pin.sym} 1760 770 0 1 {name=l177 lab=VSS}
N 1760 720 1790 720 {}
C {lab_pin.sym} 1790 720 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1940 560 0 0 {name=MCLOSE0P4 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1960 590 1960 610 {}
C {lab_pin.sym} 1960 610 0 1 {name=l179 lab=IN0}
N 1920 560 1880 560 {}
C {lab_pin.sym} 1880 560 0 0 {name=l180 lab=SEEN1}
N 1960 530 1960 510 {}
C {lab_pin.sym} 1960 510 0 1 {name=l181 lab=CLOSE0MID3}
N 1960 560 1990 560 {}
C {lab_pin.sym} 1990 560 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1940 720 0 0 {name=MCLOSE0N4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 690 1960 670 {}
C {lab_pin.sym} 1960 670 0 1 {name=l183 lab=IN0}
N 1920 720 1880 720 {}
C {lab_pin.sym} 1880 720 0 0 {name=l184 lab=SEEN1}
N 1960 750 1960 770 {}
C {lab_pin.sym} 1960 770 0 1 {name=l185 lab=VSS}
N 1960 720 1990 720 {}
C {lab_pin.sym} 1990 720 0 1 {name=l186 lab=VSS}
T {IN0 NOR4, parallel half: opens fast} 1340 800 0 0 0.2 0.2 {}
T {IN0 NOR4, series half, four times the unit} 1340 820 0 0 0.2 0.2 {}
