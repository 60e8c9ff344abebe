* beadriver function from power-up, range -1 then -4, 10 kHz sine
.include benches/harness.sp
.param ramp = 10u
.param switch_time = 400u
.param amplitude_m1 = {0.5 * 50050 / 50000}
.param amplitude_m4 = {0.5 * 20050 / 80000}
.param supply_start = 0
.param supply_ramp = {ramp}
* The amplitude changes at a zero crossing of the sine, so the source has no step.
Bsrc src 0 v = v(vcm) + (time < switch_time ? amplitude_m1 : amplitude_m4) * sin(2 * pi * 10k * time)
Vrange range 0 pwl(0 0 {switch_time} 0 {switch_time + 10n} {vdd})
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save src vcm vout range
tran 50n 800u 0 50n uic
wrdata function.dat v(src) v(vcm) v(vout) v(range)
.endc
.end
