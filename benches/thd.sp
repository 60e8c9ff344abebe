* beadriver distortion, 1 Vpp 10 kHz output, both ranges
.include benches/harness.sp
.param range_level = 0
.param amplitude = {range_level > 0.5 ? 0.5 * 20050 / 80000 : 0.5 * 50050 / 50000}
Vsrc src 0 sin({vdd/2} {amplitude} 10k)
Vrange range 0 {range_level * vdd}
Xdut vdd 0 iref vcm vin vout range en beadriver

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
