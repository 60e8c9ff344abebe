# Datasheet tables case: corners and rows
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "dc_gain"
figure = "openloop.a0_db"
min = 85
unit = "dB"
about = "open-loop DC gain"

[[spec]]
name = "phase_margin_m1"
figure = "openloop.pm_m1_deg"
min = 45
unit = "deg"
about = "phase margin, range -1"

[[spec]]
name = "offset"
figure = "dc.vos_mv"
min = -9
max = 9
samples = 30
statistic = "3sigma"
corners = ["tt", "ss_hot"]
reason = "under mismatch at two corners"
unit = "mV"
about = "input offset"
