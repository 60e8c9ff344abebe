* beadriver output swing, range -1, DC transfer
.include benches/harness.sp
Vrange range 0 0
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

* Source from rail to rail, in steps that shrink towards the rails
* Every point of a DC sweep here falls back to gmin stepping, which costs about 0.2 s, so the
* sweep spends its points where the swing ends: 126 of them, 3.7 mV apart at 12 mV from a rail.
Vsweep sweep 0 0
Bsrc src 0 v = {vdd/2} * (1 - cos(pi * v(sweep)))

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* The default tolerances leave errors of up to 5e-5 in the slope between two points; these keep them
* near 1e-7.
option reltol=1e-5 vntol=1e-9
save src vdd vcm vout
dc vsweep 0 1 0.008
wrdata swing.dat v(src) v(vdd) v(vcm) v(vout)
.endc
.end
