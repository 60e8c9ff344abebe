# Control logic synthesis

yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/netlist

# Read the kit's cells as black boxes, then the logic
read_liberty -lib $liberty
read_slang rtl/control.sv

# Map to the kit's cells at tt
# The low-power, probe and tie cells need supplies or ports that the netlist does not have. ABC maps for
# least area (amap), and the clock inverters are left out, because every transistor costs the analog
# benches run time while the logic has most of its clock period to spare.
synth -top control -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *conb* -dont_use *clkdlybuf* \
    -dont_use *clkinv* -script {+strash;dch,-f;amap;topo}
opt_clean -purge
check -assert
stat -liberty $liberty

# Write the gate-level Verilog and the netlist for SPICE
write_verilog -noattr $out/control.v
write_json $out/control.json
