v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input stage} -500 -960 0 0 0.4 0.4 {}
C {iopin.sym} -500 -880 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -850 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -820 0 0 {name=p3 lab=INP}
C {ipin.sym} -500 -790 0 0 {name=p4 lab=INN}
C {opin.sym} -500 -760 0 0 {name=p5 lab=OUT1}
C {ipin.sym} -500 -730 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} -500 -700 0 0 {name=p7 lab=PCAS}
C {opin.sym} -500 -670 0 0 {name=p8 lab=TAIL}
C {opin.sym} -500 -640 0 0 {name=p9 lab=MIRROR}
C {ipin.sym} -500 -610 0 0 {name=p10 lab=IN0}
C {ipin.sym} -500 -580 0 0 {name=p11 lab=IN1}
C {ipin.sym} -500 -550 0 0 {name=p12 lab=DRAIN0B}
C {ipin.sym} -500 -520 0 0 {name=p13 lab=DRAIN1B}
C {opin.sym} -500 -490 0 0 {name=p14 lab=GATEA}
C {opin.sym} -500 -460 0 0 {name=p15 lab=GATEB}
C {opin.sym} -500 -430 0 0 {name=p16 lab=DRAINA}
C {opin.sym} -500 -400 0 0 {name=p17 lab=DRAINB}
C {opin.sym} -500 -370 0 0 {name=p18 lab=CASCODEA}
C {opin.sym} -500 -340 0 0 {name=p19 lab=CASCODEB}
T {Three choppers swap the stage's halves with the state. In phase 0 (IN0 high, DRAIN0B low)
INP drives pair A, pair A sinks from OUT1 and load A is the diode; phase 1 swaps all three,
so the offsets of the pair and of the load change sign at the output. chopdrv opens the input
chopper before the drain choppers swap, make-before-break, and closes it on the new phase after.} -500 -400 0 0 0.2 0.2 {}
T {lvt composite mirror load, matched to stage 2's input, and its cascodes} -40 -960 0 0 0.3 0.3 {}
C {comp_p.sym} 0 -840 0 0 {name=P1}
N -20 -840 -60 -840 {}
C {lab_pin.sym} -60 -840 0 0 {name=l1 lab=MIRROR}
N 20 -870 20 -890 {}
C {lab_pin.sym} 20 -890 0 1 {name=l2 lab=VDD}
N 40 -840 60 -840 {}
C {lab_pin.sym} 60 -840 0 1 {name=l3 lab=VDD}
T {load A, gate on MIRROR} 60 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -720 0 0 {name=MCASA L=0.35 W=11.64 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {load A cascode on PCAS, Vp-Vs 0 at 10 uA} 50 -740 0 0 0.2 0.2 {}
N 20 -690 20 -670 {}
C {lab_pin.sym} 20 -670 0 1 {name=l4 lab=CASCODEA}
N -20 -720 -60 -720 {}
C {lab_pin.sym} -60 -720 0 0 {name=l5 lab=PCAS}
N 20 -720 50 -720 {}
C {lab_pin.sym} 50 -720 0 1 {name=l6 lab=VDD}
N 20 -810 20 -780 {}
N 20 -780 20 -750 {}
C {lab_pin.sym} 20 -780 0 1 {name=l7 lab=LOADA}
C {comp_p.sym} 300 -840 0 0 {name=P2}
N 280 -840 240 -840 {}
C {lab_pin.sym} 240 -840 0 0 {name=l8 lab=MIRROR}
N 320 -870 320 -890 {}
C {lab_pin.sym} 320 -890 0 1 {name=l9 lab=VDD}
N 340 -840 360 -840 {}
C {lab_pin.sym} 360 -840 0 1 {name=l10 lab=VDD}
T {load B, gate on MIRROR} 360 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -720 0 0 {name=MCASB L=0.35 W=11.64 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {load B cascode on PCAS, Vp-Vs 0 at 10 uA} 350 -740 0 0 0.2 0.2 {}
N 320 -690 320 -670 {}
C {lab_pin.sym} 320 -670 0 1 {name=l11 lab=CASCODEB}
N 280 -720 240 -720 {}
C {lab_pin.sym} 240 -720 0 0 {name=l12 lab=PCAS}
N 320 -720 350 -720 {}
C {lab_pin.sym} 350 -720 0 1 {name=l13 lab=VDD}
N 320 -810 320 -780 {}
N 320 -780 320 -750 {}
C {lab_pin.sym} 320 -780 0 1 {name=l14 lab=LOADB}
T {Load chopper: the diode side swaps with the state} 700 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -720 0 0 {name=MLOAD0A L=0.35 W=26.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {CASCODEA to MIRROR, 13 mV at 10 uA at ss cold} 750 -740 0 0 0.2 0.2 {}
N 720 -690 720 -670 {}
C {lab_pin.sym} 720 -670 0 1 {name=l15 lab=MIRROR}
N 680 -720 640 -720 {}
C {lab_pin.sym} 640 -720 0 0 {name=l16 lab=DRAIN0B}
N 720 -750 720 -770 {}
C {lab_pin.sym} 720 -770 0 1 {name=l17 lab=CASCODEA}
N 720 -720 750 -720 {}
C {lab_pin.sym} 750 -720 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -720 0 0 {name=MLOAD0B L=0.35 W=26.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {CASCODEB to OUT1, 13 mV at 10 uA at ss cold} 1030 -740 0 0 0.2 0.2 {}
N 1000 -690 1000 -670 {}
C {lab_pin.sym} 1000 -670 0 1 {name=l19 lab=OUT1}
N 960 -720 920 -720 {}
C {lab_pin.sym} 920 -720 0 0 {name=l20 lab=DRAIN0B}
N 1000 -750 1000 -770 {}
C {lab_pin.sym} 1000 -770 0 1 {name=l21 lab=CASCODEB}
N 1000 -720 1030 -720 {}
C {lab_pin.sym} 1030 -720 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -720 0 0 {name=MLOAD1A L=0.35 W=26.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {CASCODEA to OUT1, 13 mV at 10 uA at ss cold} 1310 -740 0 0 0.2 0.2 {}
N 1280 -690 1280 -670 {}
C {lab_pin.sym} 1280 -670 0 1 {name=l23 lab=OUT1}
N 1240 -720 1200 -720 {}
C {lab_pin.sym} 1200 -720 0 0 {name=l24 lab=DRAIN1B}
N 1280 -750 1280 -770 {}
C {lab_pin.sym} 1280 -770 0 1 {name=l25 lab=CASCODEA}
N 1280 -720 1310 -720 {}
C {lab_pin.sym} 1310 -720 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -720 0 0 {name=MLOAD1B L=0.35 W=26.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {CASCODEB to MIRROR, 13 mV at 10 uA at ss cold} 1590 -740 0 0 0.2 0.2 {}
N 1560 -690 1560 -670 {}
C {lab_pin.sym} 1560 -670 0 1 {name=l27 lab=MIRROR}
N 1520 -720 1480 -720 {}
C {lab_pin.sym} 1480 -720 0 0 {name=l28 lab=DRAIN1B}
N 1560 -750 1560 -770 {}
C {lab_pin.sym} 1560 -770 0 1 {name=l29 lab=CASCODEB}
N 1560 -720 1590 -720 {}
C {lab_pin.sym} 1590 -720 0 1 {name=l30 lab=VDD}
T {Pair chopper: between the pair's drains and MIRROR, OUT1} 700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -420 0 0 {name=MPAIR0A L=0.35 W=26.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {OUT1 to DRAINA, 13 mV at 10 uA at ss cold} 750 -440 0 0 0.2 0.2 {}
N 720 -390 720 -370 {}
C {lab_pin.sym} 720 -370 0 1 {name=l31 lab=DRAINA}
N 680 -420 640 -420 {}
C {lab_pin.sym} 640 -420 0 0 {name=l32 lab=DRAIN0B}
N 720 -450 720 -470 {}
C {lab_pin.sym} 720 -470 0 1 {name=l33 lab=OUT1}
N 720 -420 750 -420 {}
C {lab_pin.sym} 750 -420 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -420 0 0 {name=MPAIR0B L=0.35 W=26.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MIRROR to DRAINB, 13 mV at 10 uA at ss cold} 1030 -440 0 0 0.2 0.2 {}
N 1000 -390 1000 -370 {}
C {lab_pin.sym} 1000 -370 0 1 {name=l35 lab=DRAINB}
N 960 -420 920 -420 {}
C {lab_pin.sym} 920 -420 0 0 {name=l36 lab=DRAIN0B}
N 1000 -450 1000 -470 {}
C {lab_pin.sym} 1000 -470 0 1 {name=l37 lab=MIRROR}
N 1000 -420 1030 -420 {}
C {lab_pin.sym} 1030 -420 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -420 0 0 {name=MPAIR1A L=0.35 W=26.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MIRROR to DRAINA, 13 mV at 10 uA at ss cold} 1310 -440 0 0 0.2 0.2 {}
N 1280 -390 1280 -370 {}
C {lab_pin.sym} 1280 -370 0 1 {name=l39 lab=DRAINA}
N 1240 -420 1200 -420 {}
C {lab_pin.sym} 1200 -420 0 0 {name=l40 lab=DRAIN1B}
N 1280 -450 1280 -470 {}
C {lab_pin.sym} 1280 -470 0 1 {name=l41 lab=MIRROR}
N 1280 -420 1310 -420 {}
C {lab_pin.sym} 1310 -420 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -420 0 0 {name=MPAIR1B L=0.35 W=26.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {OUT1 to DRAINB, 13 mV at 10 uA at ss cold} 1590 -440 0 0 0.2 0.2 {}
N 1560 -390 1560 -370 {}
C {lab_pin.sym} 1560 -370 0 1 {name=l43 lab=DRAINB}
N 1520 -420 1480 -420 {}
C {lab_pin.sym} 1480 -420 0 0 {name=l44 lab=DRAIN1B}
N 1560 -450 1560 -470 {}
C {lab_pin.sym} 1560 -470 0 1 {name=l45 lab=OUT1}
N 1560 -420 1590 -420 {}
C {lab_pin.sym} 1590 -420 0 1 {name=l46 lab=VDD}
T {lvt composite pair, body at the common source} -40 -560 0 0 0.3 0.3 {}
C {comp_n.sym} 0 -420 0 0 {name=N1}
N 20 -450 20 -470 {}
C {lab_pin.sym} 20 -470 0 1 {name=l47 lab=DRAINA}
N -20 -420 -60 -420 {}
C {lab_pin.sym} -60 -420 0 0 {name=l48 lab=GATEA}
T {pair A} 60 -470 0 0 0.2 0.2 {}
C {comp_n.sym} 300 -420 0 0 {name=N2}
N 320 -450 320 -470 {}
C {lab_pin.sym} 320 -470 0 1 {name=l49 lab=DRAINB}
N 280 -420 240 -420 {}
C {lab_pin.sym} 240 -420 0 0 {name=l50 lab=GATEB}
T {pair B} 360 -470 0 0 0.2 0.2 {}
N 20 -390 20 -340 {}
N 320 -390 320 -340 {}
N 40 -420 60 -420 {}
N 60 -420 60 -340 {}
N 340 -420 360 -420 {}
N 360 -420 360 -340 {}
N 20 -340 60 -340 {}
N 60 -340 320 -340 {}
N 320 -340 360 -340 {}
C {lab_pin.sym} 360 -340 0 1 {name=l51 lab=TAIL}
T {Tail} 100 -280 0 0 0.3 0.3 {}
N 170 -340 170 -230 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -200 0 0 {name=M1 L=1 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, two n mirror units, 20 uA} 200 -220 0 0 0.2 0.2 {}
N 130 -200 90 -200 {}
C {lab_pin.sym} 90 -200 0 0 {name=l52 lab=NBIAS}
N 170 -170 170 -150 {}
C {lab_pin.sym} 170 -150 0 1 {name=l53 lab=VSS}
N 170 -200 200 -200 {}
C {lab_pin.sym} 200 -200 0 1 {name=l54 lab=VSS}
T {Input chopper: lvt NMOS switches, bodies at VSS} 700 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -140 0 0 {name=MIN0A L=0.35 W=37.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {INP to GATEA, 300 Ohm at ss hot} 750 -160 0 0 0.2 0.2 {}
N 720 -170 720 -190 {}
C {lab_pin.sym} 720 -190 0 1 {name=l55 lab=INP}
N 680 -140 640 -140 {}
C {lab_pin.sym} 640 -140 0 0 {name=l56 lab=IN0}
N 720 -110 720 -90 {}
C {lab_pin.sym} 720 -90 0 1 {name=l57 lab=GATEA}
N 720 -140 750 -140 {}
C {lab_pin.sym} 750 -140 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -140 0 0 {name=MIN0B L=0.35 W=11.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {INN to GATEB, 997 Ohm at ss hot} 1030 -160 0 0 0.2 0.2 {}
N 1000 -170 1000 -190 {}
C {lab_pin.sym} 1000 -190 0 1 {name=l59 lab=INN}
N 960 -140 920 -140 {}
C {lab_pin.sym} 920 -140 0 0 {name=l60 lab=IN0}
N 1000 -110 1000 -90 {}
C {lab_pin.sym} 1000 -90 0 1 {name=l61 lab=GATEB}
N 1000 -140 1030 -140 {}
C {lab_pin.sym} 1030 -140 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -140 0 0 {name=MIN1A L=0.35 W=11.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {INN to GATEA, 997 Ohm at ss hot} 1310 -160 0 0 0.2 0.2 {}
N 1280 -170 1280 -190 {}
C {lab_pin.sym} 1280 -190 0 1 {name=l63 lab=INN}
N 1240 -140 1200 -140 {}
C {lab_pin.sym} 1200 -140 0 0 {name=l64 lab=IN1}
N 1280 -110 1280 -90 {}
C {lab_pin.sym} 1280 -90 0 1 {name=l65 lab=GATEA}
N 1280 -140 1310 -140 {}
C {lab_pin.sym} 1310 -140 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -140 0 0 {name=MIN1B L=0.35 W=37.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {INP to GATEB, 300 Ohm at ss hot} 1590 -160 0 0 0.2 0.2 {}
N 1560 -170 1560 -190 {}
C {lab_pin.sym} 1560 -190 0 1 {name=l67 lab=INP}
N 1520 -140 1480 -140 {}
C {lab_pin.sym} 1480 -140 0 0 {name=l68 lab=IN1}
N 1560 -110 1560 -90 {}
C {lab_pin.sym} 1560 -90 0 1 {name=l69 lab=GATEB}
N 1560 -140 1590 -140 {}
C {lab_pin.sym} 1590 -140 0 1 {name=l70 lab=VSS}
