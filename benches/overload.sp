* beadriver overload recovery, range -4, both rails
.include benches/harness.sp
* The source holds the output's ideal level 50% beyond a rail (1.5 VDD/2 from VCM) for 3 us, then
* returns to VCM. Recovery is timed from the start of that edge until the output stays within 0.1%
* of its step. The first run clips at VDD, the second at VSS.
.param side = 1
.param overdrive = {1.5 * vdd / 2 * 20050 / 80000}
Vsrc src 0 pwl(0 {vdd/2} 1u {vdd/2} 1.01u {vdd/2 - side * overdrive} 4u {vdd/2 - side * overdrive} 4.01u {vdd/2})
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save src vcm vout
tran 2n 12u 0 2n
wrdata overload_high.dat v(src) v(vcm) v(vout)
alterparam side = -1
reset
tran 2n 12u 0 2n
wrdata overload_low.dat v(src) v(vcm) v(vout)
.endc
.end
