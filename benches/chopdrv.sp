* beadriver chopper driver: order of the switch phases in one toggle each way
.include benches/harness.sp
* CHOP rises once and falls once, each from its settled state, and the driver's four outputs are
* recorded with STATE at a 20 ps step. Range -4, input at VCM.
.param chop_time = 20n
Vsrc src 0 {vdd/2}
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save vdd xdut.x1.state xdut.x1.in0 xdut.x1.in1 xdut.x1.drain0b xdut.x1.drain1b

* CHOP rises, then falls
alterparam chop_start = 0
alterparam chop_end = 1
reset
tran 20p 120n 0 20p
wrdata chopdrv_rise.dat v(vdd) v(xdut.x1.state) v(xdut.x1.in0) v(xdut.x1.in1)
+ v(xdut.x1.drain0b) v(xdut.x1.drain1b)
alterparam chop_start = 1
alterparam chop_end = 0
reset
tran 20p 120n 0 20p
wrdata chopdrv_fall.dat v(vdd) v(xdut.x1.state) v(xdut.x1.in0) v(xdut.x1.in1)
+ v(xdut.x1.drain0b) v(xdut.x1.drain1b)
.endc
.end
