* beadriver model bench: settling, range -4, 1 V output steps both ways
.param step_in = {1 / 3.99 / 2}
Vsrc src 0 pwl(0 {vdd/2 - step_in} 1u {vdd/2 - step_in} 1.01u {vdd/2 + step_in} 6u {vdd/2 + step_in} 6.01u {vdd/2 - step_in})
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save src vout
tran 2n 11u 0 2n
wrdata settle.dat v(src) v(vout)
.endc
