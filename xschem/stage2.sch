v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Middle stage} -400 -620 0 0 0.4 0.4 {}
C {iopin.sym} -400 -540 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -510 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=OUT1}
C {opin.sym} -400 -450 0 0 {name=p4 lab=GN}
C {opin.sym} -400 -420 0 0 {name=p5 lab=GP}
C {ipin.sym} -400 -390 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=NCAS}
C {ipin.sym} -400 -330 0 0 {name=p8 lab=PCAS}
N 120 -480 160 -480 {}
N 160 -480 270 -480 {}
N 270 -480 310 -480 {}
N 310 -480 920 -480 {}
N 920 -480 950 -480 {}
N 950 -480 1120 -480 {}
N 1120 -480 1150 -480 {}
N 1150 -480 1270 -480 {}
N 1270 -480 1300 -480 {}
N 1300 -480 1420 -480 {}
N 1420 -480 1450 -480 {}
N 1450 -480 1570 -480 {}
N 1570 -480 1600 -480 {}
C {lab_pin.sym} 120 -480 0 0 {name=l1 lab=VDD}
T {Transconductor: two load composites, and the signal mirror} 0 -560 0 0 0.3 0.3 {}
C {comp_p.sym} 100 -400 0 0 {name=P1}
C {comp_p.sym} 250 -400 0 0 {name=P2}
T {two of the load's composites: its model, length and density} 20 -520 0 0 0.2 0.2 {}
N 120 -430 120 -480 {}
N 140 -400 160 -400 {}
N 160 -400 160 -480 {}
N 270 -430 270 -480 {}
N 290 -400 310 -400 {}
N 310 -400 310 -480 {}
N 80 -400 40 -400 {}
N 40 -400 40 -340 {}
N 230 -400 210 -400 {}
N 210 -400 210 -340 {}
N 40 -340 210 -340 {}
C {lab_pin.sym} 40 -340 0 0 {name=l2 lab=OUT1}
N 120 -370 120 -350 {}
C {lab_pin.sym} 120 -350 0 1 {name=l40 lab=INPUTA}
N 270 -370 270 -350 {}
C {lab_pin.sym} 270 -350 0 1 {name=l41 lab=INPUTB}
N 120 -300 270 -300 {}
N 120 -300 120 -260 {}
N 120 -260 120 -230 {}
C {lab_pin.sym} 270 -300 0 1 {name=l3 lab=SIGNAL}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MDIODE L=4 W=13.44 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two n units' density, 4x long} 160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MMIRROR L=4 W=13.44 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1:1 with the diode} 360 -190 0 0 0.2 0.2 {}
N 80 -200 60 -200 {}
N 60 -200 60 -260 {}
N 60 -260 120 -260 {}
N 120 -260 200 -260 {}
N 200 -260 200 -200 {}
N 200 -200 280 -200 {}
N 120 -170 120 -130 {}
N 320 -170 320 -130 {}
N 120 -200 150 -200 {}
N 150 -200 150 -130 {}
N 320 -200 350 -200 {}
N 350 -200 350 -130 {}
N 120 -130 150 -130 {}
N 150 -130 320 -130 {}
N 320 -130 350 -130 {}
C {lab_pin.sym} 120 -130 0 0 {name=l4 lab=VSS}
N 320 -230 320 -280 {}
N 320 -280 520 -280 {}
T {Fixed sink into GN, past the signal mirror} 480 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MSINKCAS L=1 W=6.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {cascode at the bias density} 560 -190 0 0 0.2 0.2 {}
N 520 -230 520 -280 {}
N 520 -280 600 -280 {}
C {lab_pin.sym} 600 -280 0 1 {name=l5 lab=GN}
N 480 -200 440 -200 {}
C {lab_pin.sym} 440 -200 0 0 {name=l6 lab=NCAS}
N 520 -200 550 -200 {}
C {lab_pin.sym} 550 -200 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=MSINK1 L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one n unit, 1 of 2: half the floating current} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=MSINK2 L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one n unit, 2 of 2: half the floating current} 860 -40 0 0 0.2 0.2 {}
N 520 -170 520 -100 {}
N 520 -100 520 -80 {}
N 520 -100 820 -100 {}
N 820 -100 820 -80 {}
C {lab_pin.sym} 820 -100 0 1 {name=l8 lab=SINK}
N 480 -50 440 -50 {}
N 440 -50 440 10 {}
N 780 -50 760 -50 {}
N 760 -50 760 10 {}
N 440 10 760 10 {}
C {lab_pin.sym} 440 10 0 0 {name=l9 lab=NBIAS}
N 520 -20 520 40 {}
N 820 -20 820 40 {}
N 520 -50 550 -50 {}
N 550 -50 550 40 {}
N 820 -50 850 -50 {}
N 850 -50 850 40 {}
N 520 40 550 40 {}
N 550 40 820 40 {}
N 820 40 850 40 {}
C {lab_pin.sym} 520 40 0 0 {name=l10 lab=VSS}
T {Source into GP: plain and long, so it fits one output Vsg under VDD} 860 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MLOCAL L=2 W=63.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {source diode, i_f 2.5} 960 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MSOURCE1 L=2 W=63.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of the diode, 1 of 4: signal plus sink} 1160 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -400 0 0 {name=MSOURCE2 L=2 W=63.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of the diode, 2 of 4: signal plus sink} 1310 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MSOURCE3 L=2 W=63.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of the diode, 3 of 4: signal plus sink} 1460 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -400 0 0 {name=MSOURCE4 L=2 W=63.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {copy of the diode, 4 of 4: signal plus sink} 1610 -390 0 0 0.2 0.2 {}
N 920 -430 920 -480 {}
N 920 -400 950 -400 {}
N 950 -400 950 -480 {}
N 1120 -430 1120 -480 {}
N 1120 -400 1150 -400 {}
N 1150 -400 1150 -480 {}
N 1270 -430 1270 -480 {}
N 1270 -400 1300 -400 {}
N 1300 -400 1300 -480 {}
N 1420 -430 1420 -480 {}
N 1420 -400 1450 -400 {}
N 1450 -400 1450 -480 {}
N 1570 -430 1570 -480 {}
N 1570 -400 1600 -400 {}
N 1600 -400 1600 -480 {}
N 920 -370 920 -330 {}
N 920 -330 920 -230 {}
N 880 -400 860 -400 {}
N 860 -400 860 -330 {}
N 860 -330 920 -330 {}
N 920 -330 1060 -330 {}
N 1060 -330 1210 -330 {}
N 1210 -330 1360 -330 {}
N 1360 -330 1510 -330 {}
N 1080 -400 1060 -400 {}
N 1060 -400 1060 -330 {}
N 1230 -400 1210 -400 {}
N 1210 -400 1210 -330 {}
N 1380 -400 1360 -400 {}
N 1360 -400 1360 -330 {}
N 1530 -400 1510 -400 {}
N 1510 -400 1510 -330 {}
C {lab_pin.sym} 860 -330 0 0 {name=l11 lab=PLOCAL}
N 1120 -370 1120 -280 {}
N 1270 -370 1270 -280 {}
N 1420 -370 1420 -280 {}
N 1570 -370 1570 -280 {}
N 1120 -280 1270 -280 {}
N 1270 -280 1420 -280 {}
N 1420 -280 1570 -280 {}
N 1570 -280 1620 -280 {}
C {lab_pin.sym} 1620 -280 0 1 {name=l12 lab=GP}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MFEED L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one n unit feeds the source diode} 960 -190 0 0 0.2 0.2 {}
N 880 -200 840 -200 {}
C {lab_pin.sym} 840 -200 0 0 {name=l13 lab=NBIAS}
N 920 -170 920 -130 {}
N 920 -200 950 -200 {}
N 950 -200 950 -130 {}
N 920 -130 950 -130 {}
C {lab_pin.sym} 920 -130 0 0 {name=l14 lab=VSS}
T {Input cascodes on PCAS, as the load's, so both see the same drain voltage} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 250 0 0 {name=MCAS1 L=0.35 W=11.64 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode of P1, the load's cascode} 150 230 0 0 0.2 0.2 {}
N 120 220 120 200 {}
C {lab_pin.sym} 120 200 0 1 {name=l42 lab=INPUTA}
N 120 280 120 300 {}
C {lab_pin.sym} 120 300 0 1 {name=l43 lab=SIGNAL}
N 80 250 40 250 {}
C {lab_pin.sym} 40 250 0 0 {name=l44 lab=PCAS}
N 120 250 150 250 {}
C {lab_pin.sym} 150 250 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=MCAS2 L=0.35 W=11.64 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode of P2, the load's cascode} 450 230 0 0 0.2 0.2 {}
N 420 220 420 200 {}
C {lab_pin.sym} 420 200 0 1 {name=l46 lab=INPUTB}
N 420 280 420 300 {}
C {lab_pin.sym} 420 300 0 1 {name=l47 lab=SIGNAL}
N 380 250 340 250 {}
C {lab_pin.sym} 340 250 0 0 {name=l48 lab=PCAS}
N 420 250 450 250 {}
C {lab_pin.sym} 450 250 0 1 {name=l49 lab=VDD}
