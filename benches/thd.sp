* beadriver distortion, 1 Vpp output at 10 kHz and 100 kHz, both ranges
.include benches/harness.sp
.param range_level = 0
.param frequency = 10k
.param amplitude = {range_level > 0.5 ? 0.5 * 20050 / 80000 : 0.5 * 50050 / 50000}
Vsrc src 0 sin({vdd/2} {amplitude} {frequency})
Vrange range 0 {range_level * vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save src vcm vout

* 10 kHz records
tran 20n 300u 0 20n
wrdata thd_m1.dat v(src) v(vcm) v(vout)
alterparam range_level = 1
reset
tran 20n 300u 0 20n
wrdata thd_m4.dat v(src) v(vcm) v(vout)

* 100 kHz records
* Run 25 us, so the fit's last two periods start after 5 us, when the loop's start-up has died
* away (the fit moves by under 0.01 dB from 2 us on at ss, 1.62 V, 85 C).
alterparam frequency = 100k
reset
tran 10n 25u 0 10n
wrdata thd_m4_100k.dat v(src) v(vcm) v(vout)
alterparam range_level = 0
reset
tran 10n 25u 0 10n
wrdata thd_m1_100k.dat v(src) v(vcm) v(vout)
.endc
.end
