* beadriver idle supply current, both ranges
.include benches/harness.sp
Vsrc src 0 {vdd/2}
Vrange range 0 pwl(0 0 10u 0 10.01u {vdd})
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

.control
save vdd#branch
tran 10n 20u
meas tran idd_m1 avg i(vdd) from=5u to=10u
meas tran idd_m4 avg i(vdd) from=15u to=20u
let idd_m1_ma = -1000 * idd_m1
let idd_m4_ma = -1000 * idd_m4
let idd_ma = idd_m1_ma
if idd_m4_ma > idd_m1_ma
  let idd_ma = idd_m4_ma
end
echo "idd_m1_ma = $&idd_m1_ma"
echo "idd_m4_ma = $&idd_m4_ma"
echo "idd_ma = $&idd_ma"
.endc
.end
