* beadriver range switching time, input at VCM - 0.1 V
.include benches/harness.sp
* RANGE rises at 1 us (-1 to -4) and falls at 6 us, each edge 10 ns, so the output moves from about
* VCM + 0.1 V to VCM + 0.4 V and back. Each change is timed from the start of the RANGE edge until
* the output stays within 0.1% of its step.
Vsrc src 0 {vdd/2 - 0.1}
Vrange range 0 pwl(0 0 1u 0 1.01u {vdd} 6u {vdd} 6.01u 0)
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save range src vcm vout
tran 2n 11u 0 2n
wrdata rangetime.dat v(range) v(src) v(vcm) v(vout)
.endc
.end
