# tests/test_lvf_sta.py's settings of tests/cases/lvf_chain2.v: 0.1 ns input, 10 fF load
set_units -time ns -capacitance pF
set_input_transition 0.1 [get_ports a]
set_load 0.01 [get_ports y]
