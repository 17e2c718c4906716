# OpenSTA's delay calculation of einvp_1 (u1) driving one inv_1 (sta/tristate_load.v) on a
# written library, read by sifta.checks.tristate.
#
#   LIB=build/lib/sifta_tt_025C_1v80.lib SLEWS_NS="0.02 0.1 0.4" \
#     sta -no_splash -exit sta/tristate_load.tcl

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  if {$default eq ""} { puts stderr "tristate_load: $name is not set"; exit 2 }
  return $default
}

set lib     [env_or LIB ""]
set verilog [env_or VERILOG sta/tristate_load.v]
set top     [env_or TOP tristate_load]
set slews   [env_or SLEWS_NS ""]

if {[catch {
  read_liberty $lib
  read_verilog $verilog
  set linked [link_design -no_black_boxes $top]
} msg]} {
  puts stderr "tristate_load: $msg"
  exit 1
}
if {!$linked} {
  puts stderr "tristate_load: $top does not link against $lib (a cell the library lacks?)"
  exit 1
}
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
