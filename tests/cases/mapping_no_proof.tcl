# reads both netlists and proves nothing
yosys -import

read_verilog $::env(DESIGN)
yosys rename $::env(TOP) gold
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
