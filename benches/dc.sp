* beadriver DC gain error and offset in each range
.include benches/harness.sp
.param range_level = 1
.param input_offset = 0
Vsrc src 0 {vdd/2 + input_offset}
Vrange range 0 {range_level * vdd}
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

.include spice/beadriver.spice

.control
* gain points for the post script: range pin, X16 pin, v(vin), v(vout) and the source's current
setplot new
set table = $curplot
compose point values 0 1 2 3 4 5 6 7
compose range_pin values 1 1 0 0 1 1 0 0
compose x16_pin values 0 0 0 0 1 1 1 1
let input = vector(8) * 0
let output = vector(8) * 0
let current = vector(8) * 0
setscale point

op

* offset, input at VCM, range -4
let beta_m4 = 20050 / 100050
let vos_mv = 1000 * (v(vout) - v(vcm)) * beta_m4
echo "vos_mv = $&vos_mv"

* gain in range -4 from two points at VCM -/+ 0.1 V
alterparam input_offset = -0.1
reset
op
set vout_low = "$&v(vout)"
set run = $curplot
setplot $table
let input[0] = {$run}.v(vin)
let output[0] = {$run}.v(vout)
let current[0] = {$run}.vsrc#branch
setplot $run
alterparam input_offset = 0.1
reset
op
set run = $curplot
setplot $table
let input[1] = {$run}.v(vin)
let output[1] = {$run}.v(vout)
let current[1] = {$run}.vsrc#branch
setplot $run
let gain_m4 = (v(vout) - $vout_low) / 0.2
let err_m4_pct = 100 * (gain_m4 / (-80000 / 20050) - 1)
echo "err_m4_pct = $&err_m4_pct"

* gain in range -1
alterparam range_level = 0
alterparam input_offset = -0.25
reset
op
set vout_low = "$&v(vout)"
set run = $curplot
setplot $table
let input[2] = {$run}.v(vin)
let output[2] = {$run}.v(vout)
let current[2] = {$run}.vsrc#branch
setplot $run
alterparam input_offset = 0.25
reset
op
set run = $curplot
setplot $table
let input[3] = {$run}.v(vin)
let output[3] = {$run}.v(vout)
let current[3] = {$run}.vsrc#branch
setplot $run
let gain_m1 = (v(vout) - $vout_low) / 0.5
let err_m1_pct = 100 * (gain_m1 / (-50000 / 50050) - 1)
echo "err_m1_pct = $&err_m1_pct"

* range -16 with RANGE high, then low, at VCM -/+ 25 mV
alterparam x16_level = 1
set index = 4
foreach level 1 0
  alterparam range_level = $level
  foreach drive -0.025 0.025
    alterparam input_offset = $drive
    reset
    op
    set run = $curplot
    setplot $table
    let input[$index] = {$run}.v(vin)
    let output[$index] = {$run}.v(vout)
    let current[$index] = {$run}.vsrc#branch
    let next = $index + 1
    set index = "$&next"
    setplot $run
  end
end

* table for the post script
setplot $table
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata dc_points.dat range_pin x16_pin input output current
.endc
.end
