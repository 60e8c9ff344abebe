* beadriver settling, range -4, 1 V output steps both ways
.include benches/harness.sp
.param step_in = {1 / 3.99 / 2}
Vsrc src 0 pwl(0 {vdd/2 - step_in} 1u {vdd/2 - step_in} 1.01u {vdd/2 + step_in} 6u {vdd/2 + step_in} 6.01u {vdd/2 - step_in})
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

* Replicas of the floating pair
* Extracted devices are renumbered, so the floating currents come from copies of the same type and
* size here, whose terminals follow the core's labelled nodes through voltage-controlled sources.
* The copies load no node of the driver, and each current is read at the copy's drain source.
* Instance names give the cell and device copied; sizes follow the sizing package.

* stage3 MFLOATPS and MFLOATPD, the floating PMOS's two segments: gate BIASP, source and well GP,
* drain GN; the segments' middle node is the copy's own
Efloatp_g floatp_g 0 xdut.x1.xcore.biasp 0 1
Efloatp_s floatp_s 0 xdut.x1.xcore.gp 0 1
Efloatp_d floatp_drive 0 xdut.gn 0 1
Vfloatp floatp_d floatp_drive 0
Xreplica_stage3_mfloatps floatp_m floatp_g floatp_s floatp_s sky130_fd_pr__pfet_01v8_lvt L=0.35 W=55.84 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Xreplica_stage3_mfloatpd floatp_d floatp_g floatp_m floatp_s sky130_fd_pr__pfet_01v8_lvt L=0.35 W=55.84 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

* stage3 MFLOATNS and MFLOATND, the floating NMOS's two segments: gate BIASN, source and body GN,
* drain GP; the segments' middle node is the copy's own
Efloatn_g floatn_g 0 xdut.x1.xcore.biasn 0 1
Efloatn_s floatn_s 0 xdut.gn 0 1
Efloatn_d floatn_drive 0 xdut.x1.xcore.gp 0 1
Vfloatn floatn_drive floatn_d 0
Xreplica_stage3_mfloatns floatn_m floatn_g floatn_s floatn_s sky130_fd_pr__nfet_01v8_lvt L=0.5 W=22.52 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Xreplica_stage3_mfloatnd floatn_d floatn_g floatn_m floatn_s sky130_fd_pr__nfet_01v8_lvt L=0.5 W=22.52 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save src vout vfloatp#branch vfloatn#branch
tran 2n 11u 0 2n
let i_float_p = vfloatp#branch
let i_float_n = vfloatn#branch
wrdata settle.dat v(src) v(vout) i_float_p i_float_n
.endc
.end
