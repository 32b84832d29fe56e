# Sample mapping onto a written library

yosys -import

set here [file dirname [file normalize [info script]]]
set liberty $::env(MAP_LIBERTY)
set out_dir $::env(MAP_OUT)

# Read the design and the cells
logger -expect warning {Latch inferred for signal .*held} 1
read_verilog -sv $here/isolation_sample.sv
read_liberty -lib $liberty

# Synthesise to generic gates
synth -top isolation_sample -flatten

# Map the latch, then the logic
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# Buffer the feedthrough
# abc drops a plain buffer, so the port-to-port connection gets clkbufkapwr_2.
# The level shifter has the same function (X = A) but belongs at a supply
# crossing, and abc never picks a buffer here without -D.
insbuf -buf sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A X

# Written libraries have no tie cells, so the sample drives no constant and
# hilomap is not run.
check -assert
stat -liberty $liberty

# Write the mapped netlist
write_json $out_dir/isolation_sample.json
write_verilog -noattr $out_dir/isolation_sample.v
