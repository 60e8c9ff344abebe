* beadriver distortion, 1 Vpp 10 kHz output, both ranges
.param range_level = 0
.param amplitude = {range_level > 0.5 ? 0.5 * 20050 / 80000 : 0.5 * 50050 / 50000}
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iref vdd iref 10u
Vsrc src 0 sin({vdd/2} {amplitude} 10k)
Rsrc src vin 50
Vrange range 0 {range_level * vdd}
Xdut vdd 0 iref vcm vin vout range beadriver
Rload vout vcm 10k
Cload vout 0 20p

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save src vcm vout
tran 20n 300u 0 20n
wrdata thd_m1.dat v(src) v(vcm) v(vout)
alterparam range_level = 1
reset
tran 20n 300u 0 20n
wrdata thd_m4.dat v(src) v(vcm) v(vout)
.endc
.end
