* beadriver output stage quiescent current over the supply
.include benches/harness.sp
Vsrc src 0 {vdd/2}
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

* Replica of the output PMOS
* Extracted devices are renumbered, so the output current is read from a copy of stage3 MOUTP
* here, held by voltage-controlled sources at the core's labelled nodes. It loads no node of
* the driver, and its current is read at its source. Sizes follow the sizing package.
Eoutp_g outp_g 0 xdut.x1.xcore.gp 0 1
Eoutp_d outp_d 0 vout 0 1
Eoutp_s outp_supply 0 vdd 0 1
Voutp outp_supply outp_s 0
Xreplica_stage3_moutp outp_d outp_g outp_s outp_s sky130_fd_pr__pfet_01v8_lvt L=0.35 W=174.5 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Step the supply with VCM, the input, IREF's supply, EN and RANGE following it, so the driver idles
* in range -4
set currents = ( )
foreach supply 1.62 1.8 1.98
  alterparam vdd = $supply
  reset
  op
  let current = abs(i(voutp))
  set currents = ( $currents "$&current" )
end
compose supply values 1.62 1.8 1.98
compose iq values $currents
setscale supply
wrdata iq.dat iq
.endc
.end
