* beadriver control logic on transistors: STATE with AUTO low and CLK held, and the AUTO sequence
.param tclk = 31.25n
.param edge = 1n
.param en_rise = 40n
.param cout = 5f
.param stop = {en_rise + 262 * tclk}
.csparam stop = {stop}
.csparam step = {tclk / 4}

* Hold the integration error tight: with the default trtol, the first trapezoidal step at a clock
* edge can flip a flop's storage node, and the count goes wrong without any error from ngspice.
.option trtol=1

Vdd vdd 0 {vdd}

* Pins from logic drivers through 1 kOhm
* The DC values serve the operating points, which hold AUTO low and CLK still. The transient runs
* AUTO high and CHOP high with CLK at 32 MHz, and releases EN after its own operating point, so
* every register starts from its reset value.
Vclk clk_drive 0 dc 0 pulse(0 {vdd} {en_rise + tclk / 2} {edge} {edge} {tclk / 2 - edge} {tclk})
Ven en_drive 0 dc {vdd} pwl(0 0 {en_rise} 0 {en_rise + edge} {vdd})
Vauto auto_drive 0 dc 0 pwl(0 {vdd} {stop} {vdd})
Vchop chop_drive 0 dc 0 pwl(0 {vdd} {stop} {vdd})
Rclk clk_drive clk 1k
Ren en_drive en 1k
Rauto auto_drive auto 1k
Rchop chop_drive chop 1k

Xlogic vdd 0 clk en auto chop state chopstate control
Cstate state 0 {cout}
Cchopstate chopstate 0 {cout}

.control
* STATE and CHOPSTATE against CHOP, CLK held low and then high, each within 10% of its rail
* Each op makes a plot of its own, so the supply and the count are carried in variables.
op
let supply = v(vdd)
set supply = "$&supply"
set errors = 0
foreach clock 0 1
  foreach chop 0 1
    let level = $clock * $supply
    alter vclk dc = $&level
    let level = $chop * $supply
    alter vchop dc = $&level
    op
    foreach output state chopstate
      let wrong = 0
      if $chop = 1
        let wrong = v($output) lt 0.9 * $supply
      else
        let wrong = v($output) gt 0.1 * $supply
      end
      let count = $errors + wrong
      set errors = "$&count"
    end
  end
end
let static_follow_errors = $errors
echo "static_follow_errors = $&static_follow_errors"
let half = 0.5 * $supply
set half = "$&half"

* The AUTO sequence: STATE leaves CHOP's level when AUTO is taken, and toggles 256 cycles later
save state chopstate clk en
tran $&step $&stop
meas tran tclk_s trig v(clk) val=$half rise=10 targ v(clk) val=$half rise=11
meas tran t_enable when v(en)=$half rise=1
meas tran t_taken when v(state)=$half fall=1
meas tran t_first when v(state)=$half rise=1
meas tran t_taken_copy when v(chopstate)=$half fall=1
meas tran t_first_copy when v(chopstate)=$half rise=1
let auto_period_cycles = (t_first - t_taken) / tclk_s
let taken_after_en_cycles = (t_taken - t_enable) / tclk_s
let copy_skew_ns = 1e9 * abs(t_taken_copy - t_taken)
if abs(t_first_copy - t_first) gt abs(t_taken_copy - t_taken)
  let copy_skew_ns = 1e9 * abs(t_first_copy - t_first)
end
echo "auto_period_cycles = $&auto_period_cycles"
echo "taken_after_en_cycles = $&taken_after_en_cycles"
echo "copy_skew_ns = $&copy_skew_ns"
.endc
.end
