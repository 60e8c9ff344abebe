v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB output stage} -200 -460 0 0 0.4 0.4 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=GP}
C {ipin.sym} -200 -290 0 0 {name=p4 lab=GN}
C {opin.sym} -200 -260 0 0 {name=p5 lab=VOUT}
C {ipin.sym} -200 -230 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} -200 -200 0 0 {name=p7 lab=PBIAS}
C {opin.sym} -200 -170 0 0 {name=p8 lab=BIASP}
C {opin.sym} -200 -140 0 0 {name=p9 lab=BIASN}
T {Push-pull output} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -360 0 0 {name=MOUTP L=0.35 W=139.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -390 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -360 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 120 -360 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -330 0 1 {name=l4 lab=VOUT}
T {20x the reference: quiescent current} 160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -240 0 0 {name=MOUTN L=0.5 W=112.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l5 lab=VOUT}
C {lab_pin.sym} 80 -240 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 120 -240 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -210 0 1 {name=l8 lab=VSS}
T {20x the reference: quiescent current} 160 -250 0 0 0.2 0.2 {}
T {Floating pair} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=MFLOATP L=0.35 W=27.92 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l9 lab=GP}
C {lab_pin.sym} 80 -60 0 0 {name=l10 lab=BIASP}
C {lab_pin.sym} 120 -60 0 1 {name=l11 lab=GP}
C {lab_pin.sym} 120 -30 0 1 {name=l12 lab=GN}
T {2x the reference, well at its source} 160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MFLOATN L=0.5 W=11.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l13 lab=GP}
C {lab_pin.sym} 80 60 0 0 {name=l14 lab=BIASN}
C {lab_pin.sym} 120 60 0 1 {name=l15 lab=GN}
C {lab_pin.sym} 120 90 0 1 {name=l16 lab=GN}
T {2x the reference, deep n-well at its source} 160 50 0 0 0.2 0.2 {}
T {PMOS reference stack} 600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -360 0 0 {name=MREFP1 L=0.35 W=6.98 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 680 -360 0 0 {name=l18 lab=REFP}
C {lab_pin.sym} 720 -360 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 720 -330 0 1 {name=l20 lab=REFP}
T {i_f 5: stack headroom} 760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -240 0 0 {name=MREFP2 L=0.35 W=13.96 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l21 lab=REFP}
C {lab_pin.sym} 680 -240 0 0 {name=l22 lab=BIASP}
C {lab_pin.sym} 720 -240 0 1 {name=l23 lab=REFP}
C {lab_pin.sym} 720 -210 0 1 {name=l24 lab=BIASP}
T {matches the floating device} 760 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MSINK L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l25 lab=BIASP}
C {lab_pin.sym} 680 -120 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 720 -120 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 720 -90 0 1 {name=l28 lab=VSS}
T {one n unit} 760 -130 0 0 0.2 0.2 {}
T {NMOS reference stack} 600 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 80 0 0 {name=MSOURCE L=1 W=4.76 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 680 80 0 0 {name=l30 lab=PBIAS}
C {lab_pin.sym} 720 80 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 720 110 0 1 {name=l32 lab=BIASN}
T {one p unit, copies PBIAS} 760 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=MREFN2 L=0.5 W=5.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l33 lab=BIASN}
C {lab_pin.sym} 680 200 0 0 {name=l34 lab=BIASN}
C {lab_pin.sym} 720 200 0 1 {name=l35 lab=REFN}
C {lab_pin.sym} 720 230 0 1 {name=l36 lab=REFN}
T {matches the floating device} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 320 0 0 {name=MREFN1 L=0.5 W=5.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l37 lab=REFN}
C {lab_pin.sym} 680 320 0 0 {name=l38 lab=REFN}
C {lab_pin.sym} 720 320 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 350 0 1 {name=l40 lab=VSS}
T {Vp-Vs 0: stack headroom} 760 310 0 0 0.2 0.2 {}
