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
C {sky130_fd_pr/res_high_po_5p73.sym} 100 0 0 0 {name=R1 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 100 30 0 1 {name=l2 lab=INPUT_1}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=VIN}
T {10k unit, input arm 1 of 2, n-well at VIN, ratio 3 sigma 0.16%} 110 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 0 0 0 {name=R2 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 1 {name=l4 lab=INPUT_1}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=TAPA}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=VIN}
T {10k unit, input arm 2 of 2, n-well at VIN, ratio 3 sigma 0.16%} 270 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 0 0 0 {name=R3 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=TAPA}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=MIDDLE_1}
C {lab_pin.sym} 400 0 0 0 {name=l9 lab=VSS}
T {10k unit, middle arm 1 of 3, on the substrate, ratio 3 sigma 0.16%} 430 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 580 0 0 0 {name=R4 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -30 0 1 {name=l10 lab=MIDDLE_1}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=MIDDLE_2}
C {lab_pin.sym} 560 0 0 0 {name=l12 lab=VSS}
T {10k unit, middle arm 2 of 3, on the substrate, ratio 3 sigma 0.16%} 590 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 740 0 0 0 {name=R5 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=MIDDLE_2}
C {lab_pin.sym} 740 30 0 1 {name=l14 lab=TAPB}
C {lab_pin.sym} 720 0 0 0 {name=l15 lab=VSS}
T {10k unit, middle arm 3 of 3, on the substrate, ratio 3 sigma 0.16%} 750 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 0 0 0 {name=R6 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l16 lab=TAPB}
C {lab_pin.sym} 900 30 0 1 {name=l17 lab=FEEDBACK_1}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=VOUT}
T {10k unit, feedback arm 1 of 5, n-well at VOUT, ratio 3 sigma 0.16%} 910 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1060 0 0 0 {name=R7 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 lab=FEEDBACK_1}
C {lab_pin.sym} 1060 30 0 1 {name=l20 lab=FEEDBACK_2}
C {lab_pin.sym} 1040 0 0 0 {name=l21 lab=VOUT}
T {10k unit, feedback arm 2 of 5, n-well at VOUT, ratio 3 sigma 0.16%} 1070 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1220 0 0 0 {name=R8 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l22 lab=FEEDBACK_2}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=FEEDBACK_3}
C {lab_pin.sym} 1200 0 0 0 {name=l24 lab=VOUT}
T {10k unit, feedback arm 3 of 5, n-well at VOUT, ratio 3 sigma 0.16%} 1230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1380 0 0 0 {name=R9 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -30 0 1 {name=l25 lab=FEEDBACK_3}
C {lab_pin.sym} 1380 30 0 1 {name=l26 lab=FEEDBACK_4}
C {lab_pin.sym} 1360 0 0 0 {name=l27 lab=VOUT}
T {10k unit, feedback arm 4 of 5, n-well at VOUT, ratio 3 sigma 0.16%} 1390 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1540 0 0 0 {name=R10 L=175.26 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 -30 0 1 {name=l28 lab=FEEDBACK_4}
C {lab_pin.sym} 1540 30 0 1 {name=l29 lab=VOUT}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=VOUT}
T {10k unit, feedback arm 5 of 5, n-well at VOUT, ratio 3 sigma 0.16%} 1550 50 0 0 0.2 0.2 {}
