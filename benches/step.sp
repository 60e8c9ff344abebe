* beadriver small step, range -1, 20 pF and 100 pF loads
.param step_in = 0.01
.param cload = 20p
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iref vdd iref 10u
Vsrc src 0 pwl(0 {vdd/2 + step_in} 0.5u {vdd/2 + step_in} 0.501u {vdd/2 - step_in} 3u {vdd/2 - step_in}
+ 3.001u {vdd/2 + step_in})
Rsrc src vin 50
Vrange range 0 0
Xdut vdd 0 iref vcm vin vout range beadriver
Rload vout vcm 10k
Cload vout 0 {cload}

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
