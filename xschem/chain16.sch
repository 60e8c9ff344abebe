v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-16 ladder} -200 -300 0 0 0.4 0.4 {}
T {Each unit's third terminal is the body under its poly. The input unit sits in an n-well at VIN
and the feedback arm in n-wells at VOUT, so that in range -16 the arm's capacitance bypasses
its own resistance instead of loading TAPC to the substrate. VSS is the substrate around the wells.} 100 -300 0 0 0.2 0.2 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -190 0 0 {name=p2 lab=TAPC}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -200 -130 0 0 {name=p4 lab=VSS}
T {Equal 20k units of res_high_po_2p85, L = 174.33 um: 16:1 ratio 3 sigma 0.30%} 100 -200 0 0 0.2 0.2 {}
T {Input unit, n-well at VIN} 40 -150 0 0 0.3 0.3 {}
T {Feedback arm, n-well at VOUT} 200 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 0 0 0 {name=R1 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {input} 110 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 260 0 0 0 {name=R2 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 1 of 16} 270 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 0 0 0 {name=R3 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 2 of 16} 430 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 0 0 0 {name=R4 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 3 of 16} 590 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 740 0 0 0 {name=R5 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 4 of 16} 750 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 0 0 0 {name=R6 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 5 of 16} 910 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 0 0 0 {name=R7 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 6 of 16} 1070 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1220 0 0 0 {name=R8 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 7 of 16} 1230 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1380 0 0 0 {name=R9 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 8 of 16} 1390 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 0 0 0 {name=R10 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 9 of 16} 1550 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 0 0 0 {name=R11 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 10 of 16} 1710 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1860 0 0 0 {name=R12 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 11 of 16} 1870 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2020 0 0 0 {name=R13 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 12 of 16} 2030 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2180 0 0 0 {name=R14 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 13 of 16} 2190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2340 0 0 0 {name=R15 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 14 of 16} 2350 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2500 0 0 0 {name=R16 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 15 of 16} 2510 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2660 0 0 0 {name=R17 L=174.33 model=res_high_po_2p85 spiceprefix=X mult=1}
T {feedback 16 of 16} 2670 80 0 0 0.2 0.2 {}
N 100 -60 100 -30 {lab=VIN}
C {lab_pin.sym} 100 -60 0 0 {name=l1 lab=VIN}
N 100 30 100 60 {lab=TAPC}
N 100 60 180 60 {lab=TAPC}
N 180 60 180 -60 {lab=TAPC}
N 180 -60 260 -60 {lab=TAPC}
N 260 -60 260 -30 {lab=TAPC}
C {lab_wire.sym} 180 0 0 0 {name=l2 lab=TAPC}
N 260 30 260 60 {lab=FEEDBACK_1}
N 260 60 340 60 {lab=FEEDBACK_1}
N 340 60 340 -60 {lab=FEEDBACK_1}
N 340 -60 420 -60 {lab=FEEDBACK_1}
N 420 -60 420 -30 {lab=FEEDBACK_1}
C {lab_wire.sym} 340 0 0 0 {name=l3 lab=FEEDBACK_1}
N 420 30 420 60 {lab=FEEDBACK_2}
N 420 60 500 60 {lab=FEEDBACK_2}
N 500 60 500 -60 {lab=FEEDBACK_2}
N 500 -60 580 -60 {lab=FEEDBACK_2}
N 580 -60 580 -30 {lab=FEEDBACK_2}
C {lab_wire.sym} 500 0 0 0 {name=l4 lab=FEEDBACK_2}
N 580 30 580 60 {lab=FEEDBACK_3}
N 580 60 660 60 {lab=FEEDBACK_3}
N 660 60 660 -60 {lab=FEEDBACK_3}
N 660 -60 740 -60 {lab=FEEDBACK_3}
N 740 -60 740 -30 {lab=FEEDBACK_3}
C {lab_wire.sym} 660 0 0 0 {name=l5 lab=FEEDBACK_3}
N 740 30 740 60 {lab=FEEDBACK_4}
N 740 60 820 60 {lab=FEEDBACK_4}
N 820 60 820 -60 {lab=FEEDBACK_4}
N 820 -60 900 -60 {lab=FEEDBACK_4}
N 900 -60 900 -30 {lab=FEEDBACK_4}
C {lab_wire.sym} 820 0 0 0 {name=l6 lab=FEEDBACK_4}
N 900 30 900 60 {lab=FEEDBACK_5}
N 900 60 980 60 {lab=FEEDBACK_5}
N 980 60 980 -60 {lab=FEEDBACK_5}
N 980 -60 1060 -60 {lab=FEEDBACK_5}
N 1060 -60 1060 -30 {lab=FEEDBACK_5}
C {lab_wire.sym} 980 0 0 0 {name=l7 lab=FEEDBACK_5}
N 1060 30 1060 60 {lab=FEEDBACK_6}
N 1060 60 1140 60 {lab=FEEDBACK_6}
N 1140 60 1140 -60 {lab=FEEDBACK_6}
N 1140 -60 1220 -60 {lab=FEEDBACK_6}
N 1220 -60 1220 -30 {lab=FEEDBACK_6}
C {lab_wire.sym} 1140 0 0 0 {name=l8 lab=FEEDBACK_6}
N 1220 30 1220 60 {lab=FEEDBACK_7}
N 1220 60 1300 60 {lab=FEEDBACK_7}
N 1300 60 1300 -60 {lab=FEEDBACK_7}
N 1300 -60 1380 -60 {lab=FEEDBACK_7}
N 1380 -60 1380 -30 {lab=FEEDBACK_7}
C {lab_wire.sym} 1300 0 0 0 {name=l9 lab=FEEDBACK_7}
N 1380 30 1380 60 {lab=FEEDBACK_8}
N 1380 60 1460 60 {lab=FEEDBACK_8}
N 1460 60 1460 -60 {lab=FEEDBACK_8}
N 1460 -60 1540 -60 {lab=FEEDBACK_8}
N 1540 -60 1540 -30 {lab=FEEDBACK_8}
C {lab_wire.sym} 1460 0 0 0 {name=l10 lab=FEEDBACK_8}
N 1540 30 1540 60 {lab=FEEDBACK_9}
N 1540 60 1620 60 {lab=FEEDBACK_9}
N 1620 60 1620 -60 {lab=FEEDBACK_9}
N 1620 -60 1700 -60 {lab=FEEDBACK_9}
N 1700 -60 1700 -30 {lab=FEEDBACK_9}
C {lab_wire.sym} 1620 0 0 0 {name=l11 lab=FEEDBACK_9}
N 1700 30 1700 60 {lab=FEEDBACK_10}
N 1700 60 1780 60 {lab=FEEDBACK_10}
N 1780 60 1780 -60 {lab=FEEDBACK_10}
N 1780 -60 1860 -60 {lab=FEEDBACK_10}
N 1860 -60 1860 -30 {lab=FEEDBACK_10}
C {lab_wire.sym} 1780 0 0 0 {name=l12 lab=FEEDBACK_10}
N 1860 30 1860 60 {lab=FEEDBACK_11}
N 1860 60 1940 60 {lab=FEEDBACK_11}
N 1940 60 1940 -60 {lab=FEEDBACK_11}
N 1940 -60 2020 -60 {lab=FEEDBACK_11}
N 2020 -60 2020 -30 {lab=FEEDBACK_11}
C {lab_wire.sym} 1940 0 0 0 {name=l13 lab=FEEDBACK_11}
N 2020 30 2020 60 {lab=FEEDBACK_12}
N 2020 60 2100 60 {lab=FEEDBACK_12}
N 2100 60 2100 -60 {lab=FEEDBACK_12}
N 2100 -60 2180 -60 {lab=FEEDBACK_12}
N 2180 -60 2180 -30 {lab=FEEDBACK_12}
C {lab_wire.sym} 2100 0 0 0 {name=l14 lab=FEEDBACK_12}
N 2180 30 2180 60 {lab=FEEDBACK_13}
N 2180 60 2260 60 {lab=FEEDBACK_13}
N 2260 60 2260 -60 {lab=FEEDBACK_13}
N 2260 -60 2340 -60 {lab=FEEDBACK_13}
N 2340 -60 2340 -30 {lab=FEEDBACK_13}
C {lab_wire.sym} 2260 0 0 0 {name=l15 lab=FEEDBACK_13}
N 2340 30 2340 60 {lab=FEEDBACK_14}
N 2340 60 2420 60 {lab=FEEDBACK_14}
N 2420 60 2420 -60 {lab=FEEDBACK_14}
N 2420 -60 2500 -60 {lab=FEEDBACK_14}
N 2500 -60 2500 -30 {lab=FEEDBACK_14}
C {lab_wire.sym} 2420 0 0 0 {name=l16 lab=FEEDBACK_14}
N 2500 30 2500 60 {lab=FEEDBACK_15}
N 2500 60 2580 60 {lab=FEEDBACK_15}
N 2580 60 2580 -60 {lab=FEEDBACK_15}
N 2580 -60 2660 -60 {lab=FEEDBACK_15}
N 2660 -60 2660 -30 {lab=FEEDBACK_15}
C {lab_wire.sym} 2580 0 0 0 {name=l17 lab=FEEDBACK_15}
N 2660 30 2660 60 {lab=VOUT}
C {lab_pin.sym} 2660 60 0 1 {name=l18 lab=VOUT}
N 80 0 60 0 {lab=VIN}
C {lab_pin.sym} 60 0 0 0 {name=l19 lab=VIN}
N 240 0 220 0 {lab=VOUT}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=VOUT}
N 400 0 380 0 {lab=VOUT}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=VOUT}
N 560 0 540 0 {lab=VOUT}
C {lab_pin.sym} 540 0 0 0 {name=l22 lab=VOUT}
N 720 0 700 0 {lab=VOUT}
C {lab_pin.sym} 700 0 0 0 {name=l23 lab=VOUT}
N 880 0 860 0 {lab=VOUT}
C {lab_pin.sym} 860 0 0 0 {name=l24 lab=VOUT}
N 1040 0 1020 0 {lab=VOUT}
C {lab_pin.sym} 1020 0 0 0 {name=l25 lab=VOUT}
N 1200 0 1180 0 {lab=VOUT}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=VOUT}
N 1360 0 1340 0 {lab=VOUT}
C {lab_pin.sym} 1340 0 0 0 {name=l27 lab=VOUT}
N 1520 0 1500 0 {lab=VOUT}
C {lab_pin.sym} 1500 0 0 0 {name=l28 lab=VOUT}
N 1680 0 1660 0 {lab=VOUT}
C {lab_pin.sym} 1660 0 0 0 {name=l29 lab=VOUT}
N 1840 0 1820 0 {lab=VOUT}
C {lab_pin.sym} 1820 0 0 0 {name=l30 lab=VOUT}
N 2000 0 1980 0 {lab=VOUT}
C {lab_pin.sym} 1980 0 0 0 {name=l31 lab=VOUT}
N 2160 0 2140 0 {lab=VOUT}
C {lab_pin.sym} 2140 0 0 0 {name=l32 lab=VOUT}
N 2320 0 2300 0 {lab=VOUT}
C {lab_pin.sym} 2300 0 0 0 {name=l33 lab=VOUT}
N 2480 0 2460 0 {lab=VOUT}
C {lab_pin.sym} 2460 0 0 0 {name=l34 lab=VOUT}
N 2640 0 2620 0 {lab=VOUT}
C {lab_pin.sym} 2620 0 0 0 {name=l35 lab=VOUT}
