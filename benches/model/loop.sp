* beadriver model bench: loop gain, range -4, Tian probe at the core output
Vsrc src 0 dc {vdd/2} ac 0
Vrange range 0 {vdd}
X1 vdd 0 iref vcm vin x vout range en x16 chop auto clk chopstate gn gn beadriver_split
Vprobe x vout dc 0 ac 1
Iprobe 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save x vout vprobe#branch
ac dec 40 0.1 1g
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.1 1g
let vx1 = {$voltage_run}.v(x)
let iv1 = {$voltage_run}.vprobe#branch
let d = 2 * (iv1 * v(x) - vx1 * vprobe#branch) + vx1 + vprobe#branch
let t = -1 / (1 - 1 / d)
wrdata loop.dat t
.endc
