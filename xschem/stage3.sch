v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB output stage} -800 -820 0 0 0.4 0.4 {}
C {iopin.sym} -800 -710 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -680 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -650 0 0 {name=p3 lab=GP}
C {ipin.sym} -800 -620 0 0 {name=p4 lab=GN}
C {opin.sym} -800 -590 0 0 {name=p5 lab=VOUT}
C {ipin.sym} -800 -560 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} -800 -530 0 0 {name=p7 lab=PBIAS}
C {opin.sym} -800 -500 0 0 {name=p8 lab=BIASP}
C {opin.sym} -800 -470 0 0 {name=p9 lab=BIASN}
N -380 -510 -380 -640 {}
N -380 -480 -350 -480 {}
N -350 -480 -350 -640 {}
N -380 -450 -380 -420 {}
N -380 -420 -380 -390 {}
N -420 -480 -440 -480 {}
N -440 -480 -440 -420 {}
N -440 -420 -380 -420 {}
N -380 -360 -350 -360 {}
N -350 -360 -350 -420 {}
N -350 -420 -380 -420 {}
N -380 -240 -350 -240 {}
N -350 -240 -350 -360 {}
N -380 -330 -380 -300 {}
N -380 -300 -380 -270 {}
N -380 -210 -380 -160 {}
N -380 -160 -380 -110 {}
N -420 -360 -440 -360 {}
N -440 -360 -440 -240 {}
N -440 -240 -440 -160 {}
N -440 -160 -380 -160 {}
N -420 -240 -440 -240 {}
N -380 -50 -380 -20 {}
N -380 -20 -380 600 {}
N -380 -80 -350 -80 {}
N -350 -80 -350 -20 {}
N -350 -20 -380 -20 {}
N 20 -150 20 -175 {}
N 20 -175 20 -200 {}
N 20 -90 20 -60 {}
N 20 -60 20 -30 {}
N 20 30 20 100 {}
N 20 -120 50 -120 {}
N 50 -120 50 -175 {}
N 50 -175 20 -175 {}
N 20 0 50 0 {}
N 50 0 50 -120 {}
N -20 -120 -40 -120 {}
N -20 0 -40 0 {}
N -40 0 -40 -120 {}
N -40 -120 -40 -160 {}
N -380 -160 -40 -160 {}
N 440 -150 440 -200 {}
N 440 -90 440 -60 {}
N 440 -60 440 -30 {}
N 440 30 440 60 {}
N 440 60 440 100 {}
N 440 0 470 0 {}
N 470 0 470 60 {}
N 470 60 440 60 {}
N 440 -120 470 -120 {}
N 470 -120 470 0 {}
N 400 -120 380 -120 {}
N 400 0 380 0 {}
N 380 0 380 -120 {}
N 20 -200 440 -200 {}
N 440 -200 780 -200 {}
N 780 -200 780 -480 {}
N 780 -480 820 -480 {}
N 20 100 440 100 {}
N 440 100 780 100 {}
N 780 100 780 440 {}
N 780 440 820 440 {}
N 860 -510 860 -640 {}
N 860 -480 890 -480 {}
N 890 -480 890 -640 {}
N 860 -450 860 -20 {}
N 860 -20 860 410 {}
N 860 470 860 600 {}
N 860 440 890 440 {}
N 890 440 890 600 {}
N 860 -20 940 -20 {}
N 1280 -510 1280 -640 {}
N 1280 -480 1310 -480 {}
N 1310 -480 1310 -640 {}
N 1280 -450 1280 -400 {}
N 1280 -400 1280 -330 {}
N 1220 -400 1280 -400 {}
N 1240 -300 1220 -300 {}
N 1220 -300 1220 -400 {}
N 1240 -180 1220 -180 {}
N 1220 -180 1220 -250 {}
N 1220 -250 1220 -300 {}
N 1280 -270 1280 -240 {}
N 1280 -240 1280 -210 {}
N 1280 -150 1280 -130 {}
N 1280 -130 1280 -110 {}
N 1280 -110 1280 -70 {}
N 1240 -40 1220 -40 {}
N 1220 -40 1220 -110 {}
N 1220 -110 1280 -110 {}
N 1280 -300 1310 -300 {}
N 1310 -300 1310 -180 {}
N 1310 -180 1310 -130 {}
N 1310 -130 1280 -130 {}
N 1280 -180 1310 -180 {}
N 1280 -10 1280 20 {}
N 1280 20 1280 600 {}
N 1280 -40 1310 -40 {}
N 1310 -40 1310 20 {}
N 1310 20 1280 20 {}
N 1220 -250 380 -250 {}
N 380 -250 380 -120 {}
N -520 -640 -380 -640 {}
N -380 -640 -350 -640 {}
N -350 -640 860 -640 {}
N 860 -640 890 -640 {}
N 890 -640 1280 -640 {}
N 1280 -640 1310 -640 {}
N -520 600 -380 600 {}
N -380 600 860 600 {}
N 860 600 890 600 {}
N 890 600 1280 600 {}
N 1280 600 1310 600 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -480 0 0 {name=MREFP1 L=0.35 W=6.98 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -360 0 0 {name=MREFP2S L=0.35 W=27.92 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -240 0 0 {name=MREFP2D L=0.35 W=27.92 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 -80 0 0 {name=MSINK L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MFLOATPS L=0.35 W=55.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MFLOATPD L=0.35 W=55.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -120 0 0 {name=MFLOATND L=0.5 W=22.52 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=MFLOATNS L=0.5 W=22.52 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -480 0 0 {name=MOUTP L=0.35 W=174.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=MOUTN L=0.5 W=140.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -480 0 0 {name=MSOURCE L=1 W=4.76 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -300 0 0 {name=MREFN2D L=0.5 W=11.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -180 0 0 {name=MREFN2S L=0.5 W=11.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -40 0 0 {name=MREFN1 L=0.5 W=5.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -420 -80 0 0 {name=l1 lab=NBIAS}
C {lab_pin.sym} -380 -420 0 1 {name=l2 lab=REFP}
C {lab_pin.sym} -380 -300 0 1 {name=l3 lab=REFPM}
C {lab_pin.sym} -40 -160 0 0 {name=l4 lab=BIASP}
C {lab_pin.sym} 20 -60 0 1 {name=l5 lab=FLOATPM}
C {lab_pin.sym} 440 -60 0 1 {name=l6 lab=FLOATNM}
C {lab_pin.sym} 780 -200 0 0 {name=l7 lab=GP}
C {lab_pin.sym} 780 100 0 0 {name=l8 lab=GN}
C {lab_pin.sym} 940 -20 0 1 {name=l9 lab=VOUT}
C {lab_pin.sym} 1240 -480 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 1220 -250 0 0 {name=l11 lab=BIASN}
C {lab_pin.sym} 1280 -240 0 1 {name=l12 lab=REFNM}
C {lab_pin.sym} 1280 -110 0 1 {name=l13 lab=REFN}
C {lab_pin.sym} -520 -640 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -520 600 0 0 {name=l15 lab=VSS}
T {PMOS reference stack} -480 -720 0 0 0.3 0.3 {}
T {i_f 5: stack headroom} -330 -492 0 0 0.15 0.15 {}
T {matches the floating device, 2x wide, source segment of 2} -330 -372 0 0 0.15 0.15 {}
T {matches the floating device, 2x wide, drain segment of 2} -330 -252 0 0 0.15 0.15 {}
T {one n unit} -330 -92 0 0 0.15 0.15 {}
T {Floating pair} -40 -320 0 0 0.3 0.3 {}
T {2x its diode, i_f 2.5, well at GP, source segment of 2} 70 -132 0 0 0.15 0.15 {}
T {2x its diode, i_f 2.5, well at GP, drain segment of 2} 70 -12 0 0 0.15 0.15 {}
T {2x the reference, p-well at GN, drain segment of 2} 490 -132 0 0 0.15 0.15 {}
T {2x the reference, p-well at GN, source segment of 2} 490 -12 0 0 0.15 0.15 {}
T {Push-pull output} 760 -720 0 0 0.3 0.3 {}
T {25x the reference: quiescent current} 910 -492 0 0 0.15 0.15 {}
T {25x the reference: quiescent current} 910 428 0 0 0.15 0.15 {}
T {NMOS reference stack} 1180 -720 0 0 0.3 0.3 {}
T {one p unit, copies PBIAS} 1330 -492 0 0 0.15 0.15 {}
T {matches the floating device, drain segment of 2} 1330 -312 0 0 0.15 0.15 {}
T {matches the floating device, source segment of 2} 1330 -192 0 0 0.15 0.15 {}
T {Vp-Vs 0: stack headroom} 1330 -52 0 0 0.15 0.15 {}
