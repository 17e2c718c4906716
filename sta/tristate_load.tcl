# OpenSTA's delay calculation of einvp_1 (u1) driving one inv_1 (sta/tristate_load.v) on a
# written library, read by sifta.checks.tristate.
#
#   LIB=build/lib/sifta_tt_025C_1v80.lib VERILOG=sta/tristate_load.v TOP=tristate_load \
#     SLEWS_NS="0.02 0.1 0.4" \
#     sta -no_splash -exit sta/tristate_load.tcl

set script tristate_load
source [file join [file dirname [info script]] read.tcl]
set slews   [env_or SLEWS_NS ""]

set_cmd_units -time ns -capacitance pF

# no set_load: z and y carry their pins and nothing else
puts "tristate_load net z"
report_net -digits 6 z

foreach slew $slews {
  set_input_transition $slew [get_ports {a te}]

  set_case_analysis 1 [get_ports te]
  puts "tristate_load arcs A slew_ns $slew"
  report_dcalc -from [get_pins u1/A] -to [get_pins u1/Z] -digits 6
  unset_case_analysis [get_ports te]

  puts "tristate_load arcs TE slew_ns $slew"
  report_dcalc -from [get_pins u1/TE] -to [get_pins u1/Z] -digits 6
}
puts "tristate_load end"
