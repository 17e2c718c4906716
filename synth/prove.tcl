# prove a mapped netlist equal to its rtl, the cells modelled from their liberty functions
yosys -import

set lib $::env(LIB)
set top $::env(TOP)

read_verilog $::env(DESIGN)
prep -flatten -top $top
# tcl's own rename shadows the imported one
yosys rename $top gold
design -stash gold

read_liberty $lib
read_verilog $::env(NETLIST)
hierarchy -check -top $top
flatten
yosys rename $top gate
design -stash gate

design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-ports miter
