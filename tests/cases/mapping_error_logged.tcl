# exits 0 with an ERROR line in its log
yosys -import

read_verilog $::env(DESIGN)
log "ERROR: written by the test script"
