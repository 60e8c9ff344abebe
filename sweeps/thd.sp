* beadriver THD sweep point
* A template: sweeps/thd.py fills range_level, frequency, step and stop, and puts the kit, the cells and the
* top level in front of it. The wiring is that of the thd bench: 1 Vpp out of a 50 Ohm source, 10 kOhm to VCM,
* 20 pF to VSS.
.param range_level = $range_level
.param frequency = $frequency
.param amplitude = {range_level > 0.5 ? 0.5 * 20050 / 80000 : 0.5 * 50050 / 50000}
Vsrc src 0 sin({vdd/2} {amplitude} {frequency})
Vrange range 0 {range_level * vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save src vcm vout
tran $step $stop 0 $step
wrdata thd.dat v(src) v(vcm) v(vout)
.endc
