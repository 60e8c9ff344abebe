wrdata format probe
* Writes probe_tran.dat and probe_ac.dat, the format cases of the measurement tests.
* Run from this folder: ngspice -b probe.sp

* Sine with known harmonics
* out = vcm - x - 0.002 x^2 + 0.016 x^3 with x = 0.5 sin(2 pi 10k t):
* HD2 -65.9945 dBc, HD3 -59.9739 dBc, THD -59.0048 dBc
vvcm vcm 0 0.9
vsrc src vcm sin(0 0.5 10k)
bout vout 0 v = v(vcm) - (v(src)-v(vcm)) - 0.002*(v(src)-v(vcm))*(v(src)-v(vcm)) + 0.016*(v(src)-v(vcm))*(v(src)-v(vcm))*(v(src)-v(vcm))
rload vout vcm 10k

* Loop gain of three equal poles at 100 MHz, 5 at low frequency
vin in 0 dc 0 ac 1
e1 a 0 in 0 1
r1 a n1 1k
c1 n1 0 1.5915494p
e2 b 0 n1 0 1
r2 b n2 1k
c2 n2 0 1.5915494p
e3 c 0 n2 0 1
r3 c n3 1k
c3 n3 0 1.5915494p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12 reltol=1e-6
tran 1u 250u 0 2u
wrdata probe_tran.dat v(src) v(vcm) v(vout)
ac dec 20 1k 10g
let t = 5*v(n3)/v(in)
wrdata probe_ac.dat t
.endc
.end
