* beadriver model bench: slew, range -4, 1 V output steps both ways
* A fifth of each input step reaches INN through the chain at once, 100 mV past the pair's full switching.
.param step_in = 0.25
Vsrc src 0 pwl(0 {vdd/2 - step_in / 2} 1u {vdd/2 - step_in / 2} 1.01u {vdd/2 + step_in / 2} 4u {vdd/2 + step_in / 2} 4.01u {vdd/2 - step_in / 2})
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save src vout
tran 1n 7u 0 1n
wrdata slew.dat v(src) v(vout)
.endc
