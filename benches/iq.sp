* beadriver output stage quiescent current over the supply
Vdd vdd 0 {vdd}
Ecm vcm 0 vdd 0 0.5
Iref vdd iref 10u
Esrc src 0 vdd 0 0.5
Rsrc src vin 50
Erange range 0 vdd 0 1
Xdut vdd 0 iref vcm vin vout range beadriver
Rload vout vcm 10k
Cload vout 0 20p

.include spice/beadriver.spice

* Replica of the output PMOS
* Extracted devices are renumbered, so the output current is read from a copy of stage3 MOUTP
* here, held by voltage-controlled sources at the core's labelled nodes. It loads no node of
* the driver, and its current is read at its source. Sizes follow the sizing package.
Eoutp_g outp_g 0 xdut.x1.xcore.gp 0 1
Eoutp_d outp_d 0 vout 0 1
Eoutp_s outp_supply 0 vdd 0 1
Voutp outp_supply outp_s 0
Xreplica_stage3_moutp outp_d outp_g outp_s outp_s sky130_fd_pr__pfet_01v8_lvt L=0.35 W=139.6 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Sweep the supply with VCM, the input and RANGE following it, so the driver idles in range -4
dc Vdd 1.62 1.98 0.18
let iq = abs(i(voutp))
wrdata iq.dat iq
.endc
.end
