# Datasheet table cases

`run/` stands for the folder of a signoff run: its `spec/values.csv` is written by hand in the format that
signoff writes (row, where, value, unit, netlist), and each point folder holds the file from which the tables
read the source of a bench's figures and the logs in which the bench printed figures that no row judges.
`config.toml` includes `limits.toml`, as the project's configuration includes its locked limits, and both hold
only the rows that the cases need.

| file | content |
|---|---|
| `run/spec/values.csv` | two rows at the four corners with their least and greatest values in both orders, a row at typical only, a model row, and an offset row of mean -/+ 3 sigma at two corners, the pair in both orders |
| `run/spec/*/*/cells.spice` | headers of the cells as signoff writes them: the core extracted, or the range switch's schematic alone |
| `run/spec/model/*/core_model.spice` | the Verilog-A model's card, which marks the model bench's figures |
| `run/spec/openloop/*/post.log`, `run.log` | a post script's and ngspice's lines among other text at the four corners: `ugf_m1_mhz` greatest before least in the corners' order, printed twice at tt (the last counts) and again in run.log, equal in another format; `gm_m4_db` least before greatest |
| `run/spec/model/*/command.log` | a command bench's lines at the four corners: `gbw_mhz`, `slew_rise_v_us` and `knee`, a figure of no unit |
| `run/spec/supply/tt/run.log` | ngspice's meas lines at the one corner of the supply bench's row, one going on with from= and to= |
| `run/spec/dc/tt_sample_1/run.log` | a figure printed by a mismatch sample alone, which is not read |
