* beadriver output stage distortion at 1 Vpp, 10 kHz, into the real load
.include benches/harness.sp
* The driver runs in range -4 and its loop makes the output a clean sine, so the output stage's
* input (GN, with GP following through the floating pair) carries the inverse of the stage's own
* nonlinearity: its harmonics against its fundamental are the stage's open-loop HD2 and HD3.
.param amplitude = {0.5 * 20050 / 80000}
Vsrc src 0 sin({vdd/2} {amplitude} 10k)
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save vout vcm xdut.gn
tran 20n 300u 0 20n
let gn = v(xdut.gn)
wrdata stage3_hd.dat gn v(vout) v(vcm)
.endc
.end
