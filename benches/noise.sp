* beadriver output noise, range -4
.include benches/harness.sp
Vsrc src 0 {vdd/2} ac 1
Vrange range 0 {vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

* one chain unit beside an ideal 10k, to show that the kit's resistors make thermal noise
Vunit unit_top 0 0.1 ac 1
Xunit unit_top unit_out 0 sky130_fd_pr__res_high_po_5p73 L=175.26
Cunit unit_out 0 1p
Xunit_dc unit_top unit_dc 0 sky130_fd_pr__res_high_po_5p73 L=175.26
Vunit_dc unit_dc 0 0
Rideal unit_top ideal_out 10k
Cideal ideal_out 0 1p

.include spice/beadriver.spice

.control
* stay on the default solver: KLU breaks .noise
op
let r_unit = 0.1 / abs(i(vunit_dc))
set r_unit = "$&r_unit"
let r_unit_kohm = r_unit / 1000
echo "r_unit_kohm = $&r_unit_kohm"

noise v(vout) vsrc dec 20 10 1meg
let vn_uvrms = 1e6 * onoise_total
echo "vn_uvrms = $&vn_uvrms"

* unit resistor against the ideal one, 10 Hz to 1 kHz
noise v(unit_out) vunit dec 5 10 1k
setplot previous
let s_unit = mean(onoise_spectrum^2)
set s_unit = "$&s_unit"
noise v(ideal_out) vunit dec 5 10 1k
setplot previous
let s_ideal = mean(onoise_spectrum^2)
let r_noise_ratio = ($s_unit / $r_unit) / (s_ideal / 10k)
echo "r_noise_ratio = $&r_noise_ratio"
.endc
.end
