* beadriver loop gain, every range, and stage gains
.include benches/harness.sp
.param range_level=0
.param out_side=0
Vsrc src 0 dc {vdd/2 - 0.5 * out_side} ac 0
Vrange range 0 {range_level*vdd}
X1 vdd 0 iref vcm vin x vout range en x16 chop auto clk chopstate inner gn beadriver_split

* Tian probe between the core output (x) and the output node
Vprobe x vout dc 0 ac 1
Iprobe 0 x dc 0 ac 0

* Tian probe in the Cm2 branch, between GN and the nulling NMOS's source (inner)
* Its positive side and its current go to GN. Turned round, the probe reads a return ratio that stays
* near -30 dB below 1 MHz, which a loop closed through Cm2 can't have.
Vinner gn inner dc 0 ac 0
Iinner 0 gn dc 0 ac 0

.include spice/beadriver.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save all

* range -1, -4, then -16 with X16 high
foreach level 0 1 2
  if $level < 2
    alterparam range_level = $level
  else
    alterparam x16_level = 1
  end
  reset
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 200 0.1 1g
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 200 0.1 1g
  let vx1 = {$voltage_run}.v(x)
  let iv1 = {$voltage_run}.vprobe#branch
  let d = 2 * (iv1 * v(x) - vx1 * vprobe#branch) + vx1 + vprobe#branch
  let t = -1 / (1 - 1 / d)
  if $level = 0
    wrdata loop_m1.dat t
  end
  if $level = 1
    wrdata loop_m4.dat t
  end
  if $level = 2
    wrdata loop_m16.dat t
  end
end
alterparam x16_level = 0

* inner loop, range -1, output at VCM - 0.5 V, VCM and VCM + 0.5 V
* The return ratio is read in the Cm2 branch with the outer probe idle; its resonance is narrow,
* so the sweep takes 400 points a decade.
alterparam range_level = 0
foreach side -1 0 1
  set name = mid
  if $side < 0
    set name = low
  end
  if $side > 0
    set name = high
  end
  alterparam out_side = $side
  reset
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 0
  alter @vinner[acmag] = 1
  alter @iinner[acmag] = 0
  ac dec 400 100k 1g
  set voltage_run = $curplot
  alter @vinner[acmag] = 0
  alter @iinner[acmag] = 1
  ac dec 400 100k 1g
  let vx1 = {$voltage_run}.v(gn)
  let iv1 = {$voltage_run}.vinner#branch
  let d = 2 * (iv1 * v(gn) - vx1 * vinner#branch) + vx1 + vinner#branch
  let t = -1 / (1 - 1 / d)
  wrdata inner_{$name}.dat t
end
alter @iinner[acmag] = 0
alterparam out_side = 0

* stage gains in range -4, closed loop, driven from VIN
* A loop-probe run injects at the core output, where v(VOUT)/v(GN) is not the output stage's gain,
* so the stages are read with both probe sources idle.
alterparam range_level = 1
reset
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
alter @vsrc[acmag] = 1
ac dec 10 0.1 10
wrdata stages.dat v(vcm) v(x1.inn) v(x1.xcore.out1) v(gn) v(x)
.endc
.end
