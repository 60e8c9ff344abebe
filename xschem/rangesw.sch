v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Range switch} -900 -680 0 0 0.4 0.4 {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -540 0 0 {name=p3 lab=RANGE}
C {ipin.sym} -900 -510 0 0 {name=p4 lab=X16}
C {iopin.sym} -900 -480 0 0 {name=p5 lab=TAPA}
C {iopin.sym} -900 -450 0 0 {name=p6 lab=TAPB}
C {iopin.sym} -900 -420 0 0 {name=p7 lab=TAPC}
C {iopin.sym} -900 -390 0 0 {name=p8 lab=INN}
T {The n bodies sit at VSS and the p wells at VDD, so an open gate's junctions at INN
stay reverse-biased however far its tap swings.} -900 -340 0 0 0.2 0.2 {}
T {The decode is static, so the gain follows the pins with no clock. X16 high closes
gate C alone; with X16 low, RANGE high closes gate A and RANGE low gate B.} -900 -280 0 0 0.2 0.2 {}
T {RANGE and X16 complements, gate C select} -100 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -510 20 -540 {lab=VDD}
C {lab_pin.sym} 20 -540 0 1 {name=l1 lab=VDD}
N 20 -480 50 -480 {lab=VDD}
C {lab_pin.sym} 50 -480 0 1 {name=l2 lab=VDD}
N 20 -450 20 -420 {lab=RANGE_BAR}
N 20 -420 20 -390 {lab=RANGE_BAR}
N 20 -420 80 -420 {lab=RANGE_BAR}
C {lab_pin.sym} 80 -420 0 1 {name=l3 lab=RANGE_BAR}
N 20 -360 50 -360 {lab=VSS}
C {lab_pin.sym} 50 -360 0 1 {name=l4 lab=VSS}
N 20 -330 20 -300 {lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l5 lab=VSS}
N -20 -480 -40 -480 {lab=RANGE}
N -40 -480 -40 -420 {lab=RANGE}
N -40 -420 -40 -360 {lab=RANGE}
N -40 -360 -20 -360 {lab=RANGE}
N -40 -420 -80 -420 {lab=RANGE}
C {lab_pin.sym} -80 -420 0 0 {name=l6 lab=RANGE}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 -510 320 -540 {lab=VDD}
C {lab_pin.sym} 320 -540 0 1 {name=l7 lab=VDD}
N 320 -480 350 -480 {lab=VDD}
C {lab_pin.sym} 350 -480 0 1 {name=l8 lab=VDD}
N 320 -450 320 -420 {lab=X16_BAR}
N 320 -420 320 -390 {lab=X16_BAR}
N 320 -420 560 -420 {lab=X16_BAR}
C {lab_wire.sym} 440 -420 0 0 {name=l9 lab=X16_BAR}
N 320 -360 350 -360 {lab=VSS}
C {lab_pin.sym} 350 -360 0 1 {name=l10 lab=VSS}
N 320 -330 320 -300 {lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l11 lab=VSS}
N 280 -480 260 -480 {lab=X16}
N 260 -480 260 -420 {lab=X16}
N 260 -420 260 -360 {lab=X16}
N 260 -360 280 -360 {lab=X16}
N 260 -420 220 -420 {lab=X16}
C {lab_pin.sym} 220 -420 0 0 {name=l12 lab=X16}
C {sky130_fd_pr/pfet_01v8.sym} 600 -480 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -360 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 -510 620 -540 {lab=VDD}
C {lab_pin.sym} 620 -540 0 1 {name=l13 lab=VDD}
N 620 -480 650 -480 {lab=VDD}
C {lab_pin.sym} 650 -480 0 1 {name=l14 lab=VDD}
N 620 -450 620 -420 {lab=SELECT_C}
N 620 -420 620 -390 {lab=SELECT_C}
N 620 -420 680 -420 {lab=SELECT_C}
C {lab_pin.sym} 680 -420 0 1 {name=l15 lab=SELECT_C}
N 620 -360 650 -360 {lab=VSS}
C {lab_pin.sym} 650 -360 0 1 {name=l16 lab=VSS}
N 620 -330 620 -300 {lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l17 lab=VSS}
N 580 -480 560 -480 {lab=X16_BAR}
N 560 -480 560 -420 {lab=X16_BAR}
N 560 -420 560 -360 {lab=X16_BAR}
N 560 -360 580 -360 {lab=X16_BAR}
T {Gate A select: X16 low and RANGE high} -100 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -190 20 -220 {lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l18 lab=VDD}
N 20 -160 50 -160 {lab=VDD}
C {lab_pin.sym} 50 -160 0 1 {name=l19 lab=VDD}
N 20 -130 20 -110 {lab=SERIES_A}
C {lab_wire.sym} 20 -120 0 0 {name=l20 lab=SERIES_A}
N 20 -80 50 -80 {lab=VDD}
C {lab_pin.sym} 50 -80 0 1 {name=l21 lab=VDD}
N 20 -50 20 -20 {lab=SELECT_A}
N 20 -20 20 10 {lab=SELECT_A}
N 20 -20 280 -20 {lab=SELECT_A}
N 280 -20 280 10 {lab=SELECT_A}
N 280 -20 460 -20 {lab=SELECT_A}
C {lab_wire.sym} 380 -20 0 0 {name=l22 lab=SELECT_A}
N 20 40 50 40 {lab=VSS}
C {lab_pin.sym} 50 40 0 1 {name=l23 lab=VSS}
N 280 40 310 40 {lab=VSS}
C {lab_pin.sym} 310 40 0 1 {name=l24 lab=VSS}
N 20 70 20 100 {lab=VSS}
N 20 100 280 100 {lab=VSS}
N 280 100 280 70 {lab=VSS}
N 20 100 20 120 {lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l25 lab=VSS}
N -20 -160 -60 -160 {lab=X16}
C {lab_pin.sym} -60 -160 0 0 {name=l26 lab=X16}
N -20 -80 -60 -80 {lab=RANGE_BAR}
C {lab_pin.sym} -60 -80 0 0 {name=l27 lab=RANGE_BAR}
N -20 40 -60 40 {lab=X16}
C {lab_pin.sym} -60 40 0 0 {name=l28 lab=X16}
N 240 40 200 40 {lab=RANGE_BAR}
C {lab_pin.sym} 200 40 0 0 {name=l29 lab=RANGE_BAR}
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 -110 520 -140 {lab=VDD}
C {lab_pin.sym} 520 -140 0 1 {name=l30 lab=VDD}
N 520 -80 550 -80 {lab=VDD}
C {lab_pin.sym} 550 -80 0 1 {name=l31 lab=VDD}
N 520 -50 520 -20 {lab=SELECT_A_BAR}
N 520 -20 520 10 {lab=SELECT_A_BAR}
N 520 -20 580 -20 {lab=SELECT_A_BAR}
C {lab_pin.sym} 580 -20 0 1 {name=l32 lab=SELECT_A_BAR}
N 520 40 550 40 {lab=VSS}
C {lab_pin.sym} 550 40 0 1 {name=l33 lab=VSS}
N 520 70 520 100 {lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l34 lab=VSS}
N 480 -80 460 -80 {lab=SELECT_A}
N 460 -80 460 -20 {lab=SELECT_A}
N 460 -20 460 40 {lab=SELECT_A}
N 460 40 480 40 {lab=SELECT_A}
T {Gate B select: X16 low and RANGE low} -100 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M18 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 250 20 220 {lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l35 lab=VDD}
N 20 280 50 280 {lab=VDD}
C {lab_pin.sym} 50 280 0 1 {name=l36 lab=VDD}
N 20 310 20 330 {lab=SERIES_B}
C {lab_wire.sym} 20 320 0 0 {name=l37 lab=SERIES_B}
N 20 360 50 360 {lab=VDD}
C {lab_pin.sym} 50 360 0 1 {name=l38 lab=VDD}
N 20 390 20 420 {lab=SELECT_B}
N 20 420 20 450 {lab=SELECT_B}
N 20 420 280 420 {lab=SELECT_B}
N 280 420 280 450 {lab=SELECT_B}
N 280 420 460 420 {lab=SELECT_B}
C {lab_wire.sym} 380 420 0 0 {name=l39 lab=SELECT_B}
N 20 480 50 480 {lab=VSS}
C {lab_pin.sym} 50 480 0 1 {name=l40 lab=VSS}
N 280 480 310 480 {lab=VSS}
C {lab_pin.sym} 310 480 0 1 {name=l41 lab=VSS}
N 20 510 20 540 {lab=VSS}
N 20 540 280 540 {lab=VSS}
N 280 540 280 510 {lab=VSS}
N 20 540 20 560 {lab=VSS}
C {lab_pin.sym} 20 560 0 1 {name=l42 lab=VSS}
N -20 280 -60 280 {lab=X16}
C {lab_pin.sym} -60 280 0 0 {name=l43 lab=X16}
N -20 360 -60 360 {lab=RANGE}
C {lab_pin.sym} -60 360 0 0 {name=l44 lab=RANGE}
N -20 480 -60 480 {lab=X16}
C {lab_pin.sym} -60 480 0 0 {name=l45 lab=X16}
N 240 480 200 480 {lab=RANGE}
C {lab_pin.sym} 200 480 0 0 {name=l46 lab=RANGE}
C {sky130_fd_pr/pfet_01v8.sym} 500 360 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 330 520 300 {lab=VDD}
C {lab_pin.sym} 520 300 0 1 {name=l47 lab=VDD}
N 520 360 550 360 {lab=VDD}
C {lab_pin.sym} 550 360 0 1 {name=l48 lab=VDD}
N 520 390 520 420 {lab=SELECT_B_BAR}
N 520 420 520 450 {lab=SELECT_B_BAR}
N 520 420 580 420 {lab=SELECT_B_BAR}
C {lab_pin.sym} 580 420 0 1 {name=l49 lab=SELECT_B_BAR}
N 520 480 550 480 {lab=VSS}
C {lab_pin.sym} 550 480 0 1 {name=l50 lab=VSS}
N 520 510 520 540 {lab=VSS}
C {lab_pin.sym} 520 540 0 1 {name=l51 lab=VSS}
N 480 360 460 360 {lab=SELECT_B}
N 460 360 460 420 {lab=SELECT_B}
N 460 420 460 480 {lab=SELECT_B}
N 460 480 480 480 {lab=SELECT_B}
T {Gate A, gain -4} 960 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -420 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -420 0 0 {name=M2 L=0.5 W=6.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -450 1020 -480 {lab=TAPA}
N 1020 -480 1320 -480 {lab=TAPA}
N 1320 -480 1320 -450 {lab=TAPA}
N 1020 -480 960 -480 {lab=TAPA}
C {lab_pin.sym} 960 -480 0 0 {name=l52 lab=TAPA}
N 1020 -390 1020 -360 {lab=INN}
N 1020 -360 1320 -360 {lab=INN}
N 1320 -360 1320 -390 {lab=INN}
N 1020 -360 960 -360 {lab=INN}
C {lab_pin.sym} 960 -360 0 0 {name=l53 lab=INN}
N 980 -420 960 -420 {lab=SELECT_A}
C {lab_pin.sym} 960 -420 0 0 {name=l54 lab=SELECT_A}
N 1020 -420 1060 -420 {lab=VSS}
C {lab_pin.sym} 1060 -420 0 1 {name=l55 lab=VSS}
N 1280 -420 1240 -420 {lab=SELECT_A_BAR}
C {lab_pin.sym} 1240 -420 0 0 {name=l56 lab=SELECT_A_BAR}
N 1320 -420 1360 -420 {lab=VDD}
C {lab_pin.sym} 1360 -420 0 1 {name=l57 lab=VDD}
T {n: phase margin at ss cold, body at VSS} 1440 -450 0 0 0.2 0.2 {}
T {p: 3.1x n, equal halves at VCM, well at VDD} 1440 -420 0 0 0.2 0.2 {}
T {Gate B, gain -1} 960 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -120 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -120 0 0 {name=M4 L=0.5 W=6.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -150 1020 -180 {lab=TAPB}
N 1020 -180 1320 -180 {lab=TAPB}
N 1320 -180 1320 -150 {lab=TAPB}
N 1020 -180 960 -180 {lab=TAPB}
C {lab_pin.sym} 960 -180 0 0 {name=l58 lab=TAPB}
N 1020 -90 1020 -60 {lab=INN}
N 1020 -60 1320 -60 {lab=INN}
N 1320 -60 1320 -90 {lab=INN}
N 1020 -60 960 -60 {lab=INN}
C {lab_pin.sym} 960 -60 0 0 {name=l59 lab=INN}
N 980 -120 960 -120 {lab=SELECT_B}
C {lab_pin.sym} 960 -120 0 0 {name=l60 lab=SELECT_B}
N 1020 -120 1060 -120 {lab=VSS}
C {lab_pin.sym} 1060 -120 0 1 {name=l61 lab=VSS}
N 1280 -120 1240 -120 {lab=SELECT_B_BAR}
C {lab_pin.sym} 1240 -120 0 0 {name=l62 lab=SELECT_B_BAR}
N 1320 -120 1360 -120 {lab=VDD}
C {lab_pin.sym} 1360 -120 0 1 {name=l63 lab=VDD}
T {n: phase margin at ss cold, body at VSS} 1440 -150 0 0 0.2 0.2 {}
T {p: 3.1x n, equal halves at VCM, well at VDD} 1440 -120 0 0 0.2 0.2 {}
T {Gate C, gain -16} 960 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 180 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 180 0 0 {name=M6 L=0.5 W=6.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1020 150 1020 120 {lab=TAPC}
N 1020 120 1320 120 {lab=TAPC}
N 1320 120 1320 150 {lab=TAPC}
N 1020 120 960 120 {lab=TAPC}
C {lab_pin.sym} 960 120 0 0 {name=l64 lab=TAPC}
N 1020 210 1020 240 {lab=INN}
N 1020 240 1320 240 {lab=INN}
N 1320 240 1320 210 {lab=INN}
N 1020 240 960 240 {lab=INN}
C {lab_pin.sym} 960 240 0 0 {name=l65 lab=INN}
N 980 180 960 180 {lab=SELECT_C}
C {lab_pin.sym} 960 180 0 0 {name=l66 lab=SELECT_C}
N 1020 180 1060 180 {lab=VSS}
C {lab_pin.sym} 1060 180 0 1 {name=l67 lab=VSS}
N 1280 180 1240 180 {lab=X16_BAR}
C {lab_pin.sym} 1240 180 0 0 {name=l68 lab=X16_BAR}
N 1320 180 1360 180 {lab=VDD}
C {lab_pin.sym} 1360 180 0 1 {name=l69 lab=VDD}
T {n: phase margin at ss cold, body at VSS} 1440 150 0 0 0.2 0.2 {}
T {p: 3.1x n, equal halves at VCM, well at VDD} 1440 180 0 0 0.2 0.2 {}
