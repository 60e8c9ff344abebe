* beadriver function from power-up, range -1 then -4, 10 kHz sine
.param ramp = 10u
.param switch_time = 400u
.param amplitude_m1 = {0.5 * 50050 / 50000}
.param amplitude_m4 = {0.5 * 20050 / 80000}
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vcm vcm 0 pwl(0 0 {ramp} {vdd/2})
Iref vdd iref pwl(0 0 {ramp} 10u)
* The amplitude changes at a zero crossing of the sine, so the source has no step.
Bsrc src 0 v = v(vcm) + (time < switch_time ? amplitude_m1 : amplitude_m4) * sin(2 * pi * 10k * time)
Rsrc src vin 50
Vrange range 0 pwl(0 0 {switch_time} 0 {switch_time + 10n} {vdd})
Xdut vdd 0 iref vcm vin vout range beadriver
Rload vout vcm 10k
Cload vout 0 20p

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
