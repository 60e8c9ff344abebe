v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback chain} -200 -300 0 0 0.4 0.4 {}
T {Each unit's third terminal is the body under its poly. The input and feedback arms sit in
n-wells tied to VIN and VOUT: their capacitance then couples the chain's driven ends into
the taps as a compensated divider, instead of loading the taps to the substrate.} 100 -300 0 0 0.2 0.2 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -190 0 0 {name=p2 lab=TAPA}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=TAPB}
C {iopin.sym} -200 -130 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=VSS}
T {Equal 10k units of res_high_po_5p73, L = 175.26 um: ratio 3 sigma 0.16%} 100 -200 0 0 0.2 0.2 {}
T {Input arm, n-well at VIN} 40 -150 0 0 0.3 0.3 {}
T {Middle arm, on the substrate} 360 -150 0 0 0.3 0.3 {}
T {Feedback arm, n-well at VOUT} 840 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 0 0 0 {name=R1 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
T {input 1 of 2} 110 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 0 0 0 {name=R2 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
T {input 2 of 2} 270 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 0 0 0 {name=R3 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
T {middle 1 of 3} 430 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 580 0 0 0 {name=R4 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
T {middle 2 of 3} 590 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 740 0 0 0 {name=R5 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
T {middle 3 of 3} 750 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 0 0 0 {name=R6 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
T {feedback 1 of 5} 910 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1060 0 0 0 {name=R7 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
T {feedback 2 of 5} 1070 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1220 0 0 0 {name=R8 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
T {feedback 3 of 5} 1230 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1380 0 0 0 {name=R9 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
T {feedback 4 of 5} 1390 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1540 0 0 0 {name=R10 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
T {feedback 5 of 5} 1550 80 0 0 0.2 0.2 {}
N 100 -60 100 -30 {lab=VIN}
C {lab_pin.sym} 100 -60 0 0 {name=l1 lab=VIN}
N 100 30 100 60 {lab=INPUT_1}
N 100 60 180 60 {lab=INPUT_1}
N 180 60 180 -60 {lab=INPUT_1}
N 180 -60 260 -60 {lab=INPUT_1}
N 260 -60 260 -30 {lab=INPUT_1}
C {lab_wire.sym} 180 0 0 0 {name=l2 lab=INPUT_1}
N 260 30 260 60 {lab=TAPA}
N 260 60 340 60 {lab=TAPA}
N 340 60 340 -60 {lab=TAPA}
N 340 -60 420 -60 {lab=TAPA}
N 420 -60 420 -30 {lab=TAPA}
C {lab_wire.sym} 340 0 0 0 {name=l3 lab=TAPA}
N 420 30 420 60 {lab=MIDDLE_1}
N 420 60 500 60 {lab=MIDDLE_1}
N 500 60 500 -60 {lab=MIDDLE_1}
N 500 -60 580 -60 {lab=MIDDLE_1}
N 580 -60 580 -30 {lab=MIDDLE_1}
C {lab_wire.sym} 500 0 0 0 {name=l4 lab=MIDDLE_1}
N 580 30 580 60 {lab=MIDDLE_2}
N 580 60 660 60 {lab=MIDDLE_2}
N 660 60 660 -60 {lab=MIDDLE_2}
N 660 -60 740 -60 {lab=MIDDLE_2}
N 740 -60 740 -30 {lab=MIDDLE_2}
C {lab_wire.sym} 660 0 0 0 {name=l5 lab=MIDDLE_2}
N 740 30 740 60 {lab=TAPB}
N 740 60 820 60 {lab=TAPB}
N 820 60 820 -60 {lab=TAPB}
N 820 -60 900 -60 {lab=TAPB}
N 900 -60 900 -30 {lab=TAPB}
C {lab_wire.sym} 820 0 0 0 {name=l6 lab=TAPB}
N 900 30 900 60 {lab=FEEDBACK_1}
N 900 60 980 60 {lab=FEEDBACK_1}
N 980 60 980 -60 {lab=FEEDBACK_1}
N 980 -60 1060 -60 {lab=FEEDBACK_1}
N 1060 -60 1060 -30 {lab=FEEDBACK_1}
C {lab_wire.sym} 980 0 0 0 {name=l7 lab=FEEDBACK_1}
N 1060 30 1060 60 {lab=FEEDBACK_2}
N 1060 60 1140 60 {lab=FEEDBACK_2}
N 1140 60 1140 -60 {lab=FEEDBACK_2}
N 1140 -60 1220 -60 {lab=FEEDBACK_2}
N 1220 -60 1220 -30 {lab=FEEDBACK_2}
C {lab_wire.sym} 1140 0 0 0 {name=l8 lab=FEEDBACK_2}
N 1220 30 1220 60 {lab=FEEDBACK_3}
N 1220 60 1300 60 {lab=FEEDBACK_3}
N 1300 60 1300 -60 {lab=FEEDBACK_3}
N 1300 -60 1380 -60 {lab=FEEDBACK_3}
N 1380 -60 1380 -30 {lab=FEEDBACK_3}
C {lab_wire.sym} 1300 0 0 0 {name=l9 lab=FEEDBACK_3}
N 1380 30 1380 60 {lab=FEEDBACK_4}
N 1380 60 1460 60 {lab=FEEDBACK_4}
N 1460 60 1460 -60 {lab=FEEDBACK_4}
N 1460 -60 1540 -60 {lab=FEEDBACK_4}
N 1540 -60 1540 -30 {lab=FEEDBACK_4}
C {lab_wire.sym} 1460 0 0 0 {name=l10 lab=FEEDBACK_4}
N 1540 30 1540 60 {lab=VOUT}
C {lab_pin.sym} 1540 60 0 1 {name=l11 lab=VOUT}
N 80 0 60 0 {lab=VIN}
C {lab_pin.sym} 60 0 0 0 {name=l12 lab=VIN}
N 240 0 220 0 {lab=VIN}
C {lab_pin.sym} 220 0 0 0 {name=l13 lab=VIN}
N 400 0 380 0 {lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=VSS}
N 560 0 540 0 {lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l15 lab=VSS}
N 720 0 700 0 {lab=VSS}
C {lab_pin.sym} 700 0 0 0 {name=l16 lab=VSS}
N 880 0 860 0 {lab=VOUT}
C {lab_pin.sym} 860 0 0 0 {name=l17 lab=VOUT}
N 1040 0 1020 0 {lab=VOUT}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VOUT}
N 1200 0 1180 0 {lab=VOUT}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=VOUT}
N 1360 0 1340 0 {lab=VOUT}
C {lab_pin.sym} 1340 0 0 0 {name=l20 lab=VOUT}
N 1520 0 1500 0 {lab=VOUT}
C {lab_pin.sym} 1500 0 0 0 {name=l21 lab=VOUT}
