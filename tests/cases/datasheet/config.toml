# Datasheet tables case: the project's part
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
min = 0
max = 0.6
corners = ["tt"]
reason = "stated at typical"
unit = "mA"
about = "idle current | both ranges"

[[spec]]
name = "model_settling"
figure = "model.settle_err_pct"
max = 15
unit = "%"
about = "model settling against the transistors"
