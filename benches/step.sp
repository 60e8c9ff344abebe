* beadriver small step, range -1, 20 pF and 100 pF loads
.include benches/harness.sp
.param step_in = 0.01
Vsrc src 0 pwl(0 {vdd/2 + step_in} 0.5u {vdd/2 + step_in} 0.501u {vdd/2 - step_in} 3u {vdd/2 - step_in}
+ 3.001u {vdd/2 + step_in})
Vrange range 0 0
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save src vout

* 20 mV steps both ways, each load in turn
* The step is held 2.5 us, so that a ring near 20 MHz shows some fifty periods before the next edge.
tran 1n 5.5u 0 1n
wrdata step_20p.dat v(src) v(vout)
alterparam cload = 100p
reset
tran 1n 5.5u 0 1n
wrdata step_100p.dat v(src) v(vout)
.endc
.end
