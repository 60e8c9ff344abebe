* beadriver model bench: distortion, range -4, 1 Vpp at 100 kHz
.param amplitude = {0.5 * 20050 / 80000}
Vsrc src 0 sin({vdd/2} {amplitude} 100k)
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save src vcm vout
tran 10n 40u 0 10n
wrdata thd.dat v(src) v(vcm) v(vout)
.endc
