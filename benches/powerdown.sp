* beadriver power-down current and wake-up, range -4, CLK running at 16 MHz
.include benches/harness.sp
.param en_start = 0
.param en_end = 1
.param en_time = 10u
.param clk_freq = 16e6
.param step_in = {0.5 * 20050 / 80000}
Vsrc src 0 {vdd/2 - step_in}
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save en vdd#branch vout vcm
tran 5n 30u 0 5n
let idd = -vdd#branch
wrdata powerdown.dat v(en) v(vout) v(vcm) idd
.endc
.end
