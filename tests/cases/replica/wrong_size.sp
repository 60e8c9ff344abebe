* replica parser case
Esink_g sink_g 0 xdut.x1.nbias 0 1
Xreplica_stage3_msink sink_d sink_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.86 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Xreplica_stage3_msource source_d source_g source_s source_s sky130_fd_pr__pfet_01v8 L=1 W=4.76 nf=1
Xreplica_stage3_mtail tail_d tail_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.36 nf=1
Xreplica_core_mz null_d null_g null_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.2 nf=1 m=2
.control
let margin = @m.xdut.x1.xcore.x3.xmsink.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
