# map one combinational design onto a liberty library with abc
yosys -import

set lib $::env(LIB)
set top $::env(TOP)

read_liberty -lib $lib
read_verilog $::env(DESIGN)
synth -flatten -top $top

abc -liberty $lib
opt_clean
hierarchy -check -top $top
stat -liberty $lib

write_verilog -noattr $::env(NETLIST)
write_json $::env(JSON)
