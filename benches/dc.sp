* beadriver DC gain error, offset and headroom
.param range_level = 1
.param input_offset = 0
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iref vdd iref 10u
Vsrc src 0 {vdd/2 + input_offset}
Rsrc src vin 50
Vrange range 0 {range_level * vdd}
Xdut vdd 0 iref vcm vin vout range beadriver
Rload vout vcm 10k
Cload vout 0 20p

.include spice/core.spice
.include spice/beadriver.spice

.control
op

* offset, input at VCM, range -4
let beta_m4 = 20050 / 100050
let vos_mv = 1000 * (v(vout) - v(vcm)) * beta_m4
echo "vos_mv = $&vos_mv"

* class-AB stack margins and quiescent current
let margin_refp_mv = 1000 * (v(xdut.x1.xcore.biasp) - @m.xdut.x1.xcore.x3.xmsink.msky130_fd_pr__nfet_01v8[vdsat])
let margin_refn_mv = 1000 * (v(vdd) - v(xdut.x1.xcore.biasn) - abs(@m.xdut.x1.xcore.x3.xmsource.msky130_fd_pr__pfet_01v8[vdsat]))
let iq_out_ua = 1e6 * abs(@m.xdut.x1.xcore.x3.xmoutp.msky130_fd_pr__pfet_01v8_lvt[id])
echo "margin_refp_mv = $&margin_refp_mv"
echo "margin_refn_mv = $&margin_refn_mv"
echo "iq_out_ua = $&iq_out_ua"

* input pair tail
let headroom_tail_mv = 1000 * (v(xdut.x1.xcore.tail) - @m.xdut.x1.xcore.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_tail_mv = $&headroom_tail_mv"

* gain in range -4 from two points at VCM -/+ 0.1 V
alterparam input_offset = -0.1
reset
op
set vout_low = "$&v(vout)"
alterparam input_offset = 0.1
reset
op
let gain_m4 = (v(vout) - $vout_low) / 0.2
let err_m4_pct = 100 * (gain_m4 / (-80000 / 20050) - 1)
echo "err_m4_pct = $&err_m4_pct"

* nulling NMOS across the 1 Vpp output swing
set rz_max = 0
foreach level -0.125 -0.0625 0 0.0625 0.125
  alterparam input_offset = $level
  reset
  op
  let rz_kohm = 1e-3 / @m.xdut.x1.xcore.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]
  if rz_kohm > $rz_max
    set rz_max = "$&rz_kohm"
  end
end
echo "rz_max_kohm = $rz_max"

* gain in range -1
alterparam range_level = 0
alterparam input_offset = -0.25
reset
op
set vout_low = "$&v(vout)"
alterparam input_offset = 0.25
reset
op
let gain_m1 = (v(vout) - $vout_low) / 0.5
let err_m1_pct = 100 * (gain_m1 / (-50000 / 50050) - 1)
echo "err_m1_pct = $&err_m1_pct"
.endc
.end
