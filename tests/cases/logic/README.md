# Logic bench cases

Both logs are the output of the control logic's testbench in Icarus 13 (`benches/logic_tb.sv`), run from
the project's root with seed 1, as `benches/logic.py` runs it.

| file | run | content |
|---|---|---|
| `random_pass.log` | the random test on `rtl/control.sv` | no failure and no unknown output |
| `reset_unknown.log` | the reset test on `rtl/control.sv` with the AUTO synchroniser's reset taken out | 72 failures and 159 unknown outputs, the first ten of each listed |
