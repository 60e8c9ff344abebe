# Flow report cases

These files come from one run of `benches/flow.py` on the control logic, so that the tests read the exact
format of OpenROAD's reports.

| file | source | content |
|---|---|---|
| `route.log` | `build/flow/logs/sky130hd/control/base/5_2_route.log` | the detailed router's log, whose violation count falls from 9 to 0 over its iterations |
| `timing_slow.log`, `timing_fast.log` | the output of `flow/timing.tcl` with the slow and the fast Liberty loaded | slack tables by path group and the antenna check |
