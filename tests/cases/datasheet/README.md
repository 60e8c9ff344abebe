# Datasheet table cases

`run/` stands for the folder of a signoff run: its `spec/values.csv` is written by hand in the format that
signoff writes (row, where, value, unit, netlist), and each point folder holds only the file from which the
tables read the source of a bench's figures. `config.toml` includes `limits.toml`, as the project's
configuration includes its locked limits, and both hold only the rows that the cases need.

| file | content |
|---|---|
| `run/spec/values.csv` | two rows at the four corners with their least and greatest values in both orders, a row at typical only, a model row, and an offset row of mean -/+ 3 sigma at two corners, the pair in both orders |
| `run/spec/*/*/cells.spice` | headers of the cells as signoff writes them: the core extracted, or the range switch's schematic alone |
| `run/spec/model/tt/core_model.spice` | the Verilog-A model's card, which marks the model bench's figures |
