* beadriver chopped offset and settling after a CHOP edge, range -16
.include benches/harness.sp
* X16 selects -16 whatever RANGE says. The input sits at VCM, so the output carries the offset times the
* noise gain, 17 in range -16. The offset of each chopper state comes from its own operating point; then
* CHOP rises once and falls once, each from a settled start, and VOUT is recorded for 7 us after the edge.
.param x16_level = 1
.param noise_gain = 17
.param chop_time = 0.2u

* The band is 0.2 mV on an output near 0.9 V, under the default relative tolerance of 1e-3, which
* leaves a numerical tail of about 0.2 mV for microseconds; at 1e-4 the settling times agree with
* those at 1e-5 within 1%.
.option reltol=1e-4
Vsrc src 0 {vdd/2}
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

* the noise gain as a node, for the control block
Vnoise_gain noise_gain 0 {noise_gain}

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save chop vcm vout noise_gain

* offset with CHOP held low, then high
alterparam chop_start = 0
alterparam chop_end = 0
reset
op
let vos_low_mv = 1000 * (v(vout) - v(vcm)) / v(noise_gain)
echo "vos_low_mv = $&vos_low_mv"
set vos_low = "$&vos_low_mv"
alterparam chop_start = 1
alterparam chop_end = 1
reset
op
let vos_high_mv = 1000 * (v(vout) - v(vcm)) / v(noise_gain)
echo "vos_high_mv = $&vos_high_mv"

* mean of the two states, and the larger state for the datasheet
* An operating point that failed leaves no vectors, so these lines fail and print nothing.
let vos_chop_uv = 500 * ($vos_low + vos_high_mv)
let vos_state_mv = $vos_low
if abs(vos_high_mv) > abs($vos_low)
  let vos_state_mv = vos_high_mv
end
echo "vos_chop_uv = $&vos_chop_uv"
echo "vos_state_mv = $&vos_state_mv"

* one rising and one falling CHOP edge
alterparam chop_start = 0
alterparam chop_end = 1
reset
tran 2n 7.2u 0 5n
wrdata chop_rise.dat v(chop) v(vout)
alterparam chop_start = 1
alterparam chop_end = 0
reset
tran 2n 7.2u 0 5n
wrdata chop_fall.dat v(chop) v(vout)
.endc
.end
