# reads and synthesises the design, then stops on a failed assertion
yosys -import

read_verilog $::env(DESIGN)
synth -flatten -top $::env(TOP)
select -assert-none *
