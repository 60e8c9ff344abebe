* beadriver function from power-up in range -16, the sequencer chopping at 32 MHz
.include benches/harness.sp
.param supply_start = 0
.param supply_ramp = 2u
.param x16_level = 1
.param auto_level = 1
.param clk_freq = 32e6
.param input_m16 = {-0.5 / 16}
Vsrc src 0 dc {vdd/2 + input_m16} pwl(0 {(vdd/2 + input_m16) * supply_start / vdd} {supply_ramp} {vdd/2 + input_m16})
Vrange range 0 0
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

* Hold the integration error tight: with the default trtol the first step at a clock edge can flip a
* register of the sequencer, and its count goes wrong without any error from ngspice.
.option trtol=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save vin vcm vout chopstate
tran 7.8125n 19u 0 7.8125n uic
wrdata function16.dat v(vin) v(vcm) v(vout) v(chopstate)
.endc
.end
