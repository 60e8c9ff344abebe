v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=3.37 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, width off by one grid step} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=1 W=3.67 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 0 0 0 {name=R1 L=86.54 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 0 0 0 {name=R2 L=4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {ipin.sym} -300 -170 0 0 {name=p1 lab=D}
