* beadriver bench harness
* Each deck includes this file, then sets the source on node src, the range pin and the device
* under test, and overrides any default below with a .param of its own (the last value counts).

* defaults
.param supply_start = {vdd}
.param supply_ramp = 1n
.param en_start = 1
.param en_end = 1
.param en_time = 1
.param en_edge = 10n
.param cload = 20p
.param x16_level = 0
.param chop_start = 0
.param chop_end = 0
.param chop_time = 1
.param auto_level = 0
.param clk_freq = 0

* supply and common mode
Vdd vdd 0 dc {vdd} ac 0 pwl(0 {supply_start} {supply_ramp} {vdd})
Vcm vcm 0 dc {vdd/2} pwl(0 {supply_start/2} {supply_ramp} {vdd/2})

* reference current from a supply of its own, so that the VDD pin carries none of it
Vref ref_supply 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})
Iref ref_supply iref dc 10u pwl(0 {10u * supply_start / vdd} {supply_ramp} 10u)

* enable from a logic gate on the same supply
Ven en_drive 0 dc {en_start * vdd} pwl(0 {en_start * supply_start} {supply_ramp} {en_start * vdd}
+ {en_time} {en_start * vdd} {en_time + en_edge} {en_end * vdd})
Ren en_drive en 1k

* logic pins from gates on the same supply
* CLK is held low unless a deck sets clk_freq, so that no idle clock edge slows a transient.
Vx16 x16_drive 0 dc {x16_level * vdd} pwl(0 {x16_level * supply_start} {supply_ramp} {x16_level * vdd})
Rx16 x16_drive x16 1k
Vchop chop_drive 0 dc {chop_start * vdd} pwl(0 {chop_start * supply_start} {supply_ramp} {chop_start * vdd}
+ {chop_time} {chop_start * vdd} {chop_time + en_edge} {chop_end * vdd})
Rchop chop_drive chop 1k
Vauto auto_drive 0 dc {auto_level * vdd} pwl(0 {auto_level * supply_start} {supply_ramp} {auto_level * vdd})
Rauto auto_drive auto 1k
Vclk clk_drive 0 dc 0 pulse(0 {clk_freq > 0 ? vdd : 0} {clk_freq > 0 ? 0.5 / clk_freq : 1}
+ 1n 1n {clk_freq > 0 ? 0.5 / clk_freq - 1n : 1} {clk_freq > 0 ? 1 / clk_freq : 2})
Rclk clk_drive clk 100

* the converter controller's input on CHOPSTATE
Cchopstate chopstate 0 5f

* 50 Ohm signal source and the converter's load
Rsrc src vin 50
Rload vout vcm 10k
Cload vout 0 {cload}
