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

* 50 Ohm signal source and the converter's load
Rsrc src vin 50
Rload vout vcm 10k
Cload vout 0 {cload}
