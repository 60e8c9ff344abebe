* beadriver headroom, class-AB margins and the choppers' switches, input at VCM, range -4
.include benches/harness.sp
.param range_level = 1
.param input_offset = 0
Vsrc src 0 {vdd/2 + input_offset}
Vrange range 0 {range_level * vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

* Replicas of core devices
* Extracted devices are renumbered, so each figure read from a core device comes from a copy of
* the same type and size here, held by voltage-controlled sources at the core's labelled nodes.
* The copies load no node of the driver. They stand after it, so the driver's mismatch draws stay
* as they were. Instance names give the cell and device copied; sizes follow the sizing package.

* stage3 MSINK, sink of the PMOS reference stack
Esink_g sink_g 0 xdut.x1.nbias 0 1
Esink_d sink_d 0 xdut.x1.xcore.biasp 0 1
Xreplica_stage3_msink sink_d sink_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.68 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

* stage3 MSOURCE, source of the NMOS reference stack
Esource_g source_g 0 xdut.x1.pbias 0 1
Esource_d source_d 0 xdut.x1.xcore.biasn 0 1
Esource_s source_s 0 vdd 0 1
Xreplica_stage3_msource source_d source_g source_s source_s sky130_fd_pr__pfet_01v8_lvt L=1 W=4.76 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

* stage1 M1, tail of the input pair
Etail_g tail_g 0 xdut.x1.nbias 0 1
Etail_d tail_d 0 xdut.x1.xcore.tail 0 1
Xreplica_stage1_m1 tail_d tail_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.36 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

* stage3 MOUTP, output PMOS; its current is read at its source
Eoutp_g outp_g 0 xdut.x1.xcore.gp 0 1
Eoutp_d outp_d 0 vout 0 1
Eoutp_s outp_supply 0 vdd 0 1
Voutp outp_supply outp_s 0
Xreplica_stage3_moutp outp_d outp_g outp_s outp_s sky130_fd_pr__pfet_01v8_lvt L=0.35 W=174.5 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

* core MZ, the nulling NMOS
Enull_g null_g 0 vdd 0 1
Enull_d null_d 0 xdut.x1.xcore.z 0 1
Enull_s null_s 0 xdut.gn 0 1
Xreplica_core_mz null_d null_g null_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.2 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

* bias M2, the reference's cascode
Ecasref_g casref_g 0 xdut.x1.ncas 0 1
Ecasref_d casref_d 0 iref 0 1
Ecasref_s casref_s 0 xdut.x1.xbias.reference 0 1
Xreplica_bias_m2 casref_d casref_g casref_s 0 sky130_fd_pr__nfet_01v8 L=1 W=3.36 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

* bias M5, the n cascode under PBIAS
Ecassink_g cassink_g 0 xdut.x1.ncas 0 1
Ecassink_d cassink_d 0 xdut.x1.pbias 0 1
Ecassink_s cassink_s 0 xdut.x1.xbias.sink 0 1
Xreplica_bias_m5 cassink_d cassink_g cassink_s 0 sky130_fd_pr__nfet_01v8 L=1 W=3.36 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

* stage1 pair composites
* A whole copy of each pair composite (three drain units, one source unit), held at the core's drain,
* gate and common source. The copy's inner node settles where the composite's does, so the drain units'
* room is read with no probe inside the composite. The suffix names the composite in stage1. The drain
* and gate are the pair's own, behind the drain and input choppers.
Epair_a_d pair_a_d 0 xdut.x1.xcore.draina 0 1
Epair_a_g pair_a_g 0 xdut.x1.xcore.gatea 0 1
Epair_a_s pair_a_s 0 xdut.x1.xcore.tail 0 1
Xreplica_comp_n_m1_xn1 pair_a_d pair_a_g pair_a_inner pair_a_s sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Xreplica_comp_n_m2_xn1 pair_a_d pair_a_g pair_a_inner pair_a_s sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Xreplica_comp_n_m3_xn1 pair_a_d pair_a_g pair_a_inner pair_a_s sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Xreplica_comp_n_m4_xn1 pair_a_inner pair_a_g pair_a_s pair_a_s sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Epair_b_d pair_b_d 0 xdut.x1.xcore.drainb 0 1
Epair_b_g pair_b_g 0 xdut.x1.xcore.gateb 0 1
Epair_b_s pair_b_s 0 xdut.x1.xcore.tail 0 1
Xreplica_comp_n_m1_xn2 pair_b_d pair_b_g pair_b_inner pair_b_s sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Xreplica_comp_n_m2_xn2 pair_b_d pair_b_g pair_b_inner pair_b_s sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Xreplica_comp_n_m3_xn2 pair_b_d pair_b_g pair_b_inner pair_b_s sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Xreplica_comp_n_m4_xn2 pair_b_inner pair_b_g pair_b_s pair_b_s sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24.95 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

* stage1 input chopper
* Each switch is copied at its own ends and gate. The closed switch at each pair input is the one of
* lower resistance, whichever the chopper state.
Emin0a_d min0a_d 0 vcm 0 1
Emin0a_s min0a_s 0 xdut.x1.xcore.gatea 0 1
Emin0a_g min0a_g 0 xdut.x1.in0 0 1
Xreplica_stage1_min0a min0a_d min0a_g min0a_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=37.2 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Emin0b_d min0b_d 0 xdut.x1.inn 0 1
Emin0b_s min0b_s 0 xdut.x1.xcore.gateb 0 1
Emin0b_g min0b_g 0 xdut.x1.in0 0 1
Xreplica_stage1_min0b min0b_d min0b_g min0b_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=11.2 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Emin1a_d min1a_d 0 xdut.x1.inn 0 1
Emin1a_s min1a_s 0 xdut.x1.xcore.gatea 0 1
Emin1a_g min1a_g 0 xdut.x1.in1 0 1
Xreplica_stage1_min1a min1a_d min1a_g min1a_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=11.2 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0
Emin1b_d min1b_d 0 vcm 0 1
Emin1b_s min1b_s 0 xdut.x1.xcore.gateb 0 1
Emin1b_g min1b_g 0 xdut.x1.in1 0 1
Xreplica_stage1_min1b min1b_d min1b_g min1b_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=37.2 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

.control
op

* class-AB stack margins and quiescent current
let margin_refp_mv = 1000 * (v(xdut.x1.xcore.biasp) - @m.xreplica_stage3_msink.msky130_fd_pr__nfet_01v8[vdsat])
let margin_refn_mv = 1000 * (v(vdd) - v(xdut.x1.xcore.biasn) - abs(@m.xreplica_stage3_msource.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let iq_out_ua = 1e6 * abs(i(voutp))
echo "margin_refp_mv = $&margin_refp_mv"
echo "margin_refn_mv = $&margin_refn_mv"
echo "iq_out_ua = $&iq_out_ua"

* input pair tail
let headroom_tail_mv = 1000 * (v(xdut.x1.xcore.tail) - @m.xreplica_stage1_m1.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_tail_mv = $&headroom_tail_mv"

* bias cascodes, the least room over Vds,sat
let room_m2 = v(iref) - v(xdut.x1.xbias.reference) - @m.xreplica_bias_m2.msky130_fd_pr__nfet_01v8[vdsat]
let room_m5 = v(xdut.x1.pbias) - v(xdut.x1.xbias.sink) - @m.xreplica_bias_m5.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_bias_mv = 1000 * room_m2
if room_m5 < room_m2
  let headroom_bias_mv = 1000 * room_m5
end
echo "headroom_bias_mv = $&headroom_bias_mv"

* pair drain units, the lesser side, and stage2's input level
* Without an operating point the lets fail and the figures print empty, so their rows fail.
let headroom_a_mv = 1000 * (v(pair_a_d) - v(pair_a_inner) - @m.xreplica_comp_n_m1_xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_b_mv = 1000 * (v(pair_b_d) - v(pair_b_inner) - @m.xreplica_comp_n_m1_xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_drain_mv = headroom_a_mv
if headroom_b_mv < headroom_drain_mv
  let headroom_drain_mv = headroom_b_mv
end
let out1_level_mv = 1000 * (v(xdut.x1.xcore.out1) - v(xdut.x1.xcore.mirror))
echo "headroom_drain_mv = $&headroom_drain_mv"
echo "out1_level_mv = $&out1_level_mv"

* input chopper: the closed switch at each pair input, the larger
let r_min0a = 1 / @m.xreplica_stage1_min0a.msky130_fd_pr__nfet_01v8_lvt[gds]
let r_min0b = 1 / @m.xreplica_stage1_min0b.msky130_fd_pr__nfet_01v8_lvt[gds]
let r_min1a = 1 / @m.xreplica_stage1_min1a.msky130_fd_pr__nfet_01v8_lvt[gds]
let r_min1b = 1 / @m.xreplica_stage1_min1b.msky130_fd_pr__nfet_01v8_lvt[gds]
let r_gate_a = r_min0a
if r_min1a < r_gate_a
  let r_gate_a = r_min1a
end
let r_gate_b = r_min0b
if r_min1b < r_gate_b
  let r_gate_b = r_min1b
end
let r_chop_in_ohm = r_gate_a
if r_gate_b > r_chop_in_ohm
  let r_chop_in_ohm = r_gate_b
end
echo "r_chop_in_ohm = $&r_chop_in_ohm"

* drain choppers: the drop across each closed switch at the stage current, the largest
* Phase 0 joins pair A and load B to OUT1, phase 1 pair B and load A.
let out1 = v(xdut.x1.xcore.out1)
let mirror = v(xdut.x1.xcore.mirror)
let drops = vector(4)
if v(xdut.x1.drain0b) < v(vdd) / 2
  let drops[0] = out1 - v(xdut.x1.xcore.draina)
  let drops[1] = mirror - v(xdut.x1.xcore.drainb)
  let drops[2] = v(xdut.x1.xcore.cascodea) - mirror
  let drops[3] = v(xdut.x1.xcore.cascodeb) - out1
else
  let drops[0] = mirror - v(xdut.x1.xcore.draina)
  let drops[1] = out1 - v(xdut.x1.xcore.drainb)
  let drops[2] = v(xdut.x1.xcore.cascodea) - out1
  let drops[3] = v(xdut.x1.xcore.cascodeb) - mirror
end
let drop_chop_mv = 1000 * vecmax(drops)
echo "drop_chop_mv = $&drop_chop_mv"

* nulling NMOS across the 1 Vpp output swing
set rz_max = 0
foreach level -0.125 -0.0625 0 0.0625 0.125
  alterparam input_offset = $level
  reset
  op
  let rz_kohm = 1e-3 / @m.xreplica_core_mz.msky130_fd_pr__nfet_01v8_lvt[gds]
  if rz_kohm > $rz_max
    set rz_max = "$&rz_kohm"
  end
end
echo "rz_max_kohm = $rz_max"
.endc
.end
