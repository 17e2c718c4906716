# A library, a netlist and its constraints, read for sta/path.tcl, sta/ssta.tcl and
# sta/tristate_load.tcl: LIB, VERILOG and TOP from the environment, SDC where set (and SDC,
# FROM and EDGE for a chain's scripts). Any failure exits non-zero with the name of the
# script that sourced it ($script).

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  if {$default eq ""} { puts stderr "$::script: $name is not set"; exit 2 }
  return $default
}

set lib     [env_or LIB ""]
set verilog [env_or VERILOG ""]
set top     [env_or TOP ""]
# a chain's scripts set chain_edge first: SDC, FROM and EDGE are then required
if {[info exists chain_edge]} {
  env_or SDC ""
  set from [env_or FROM ""]
  set edge [env_or EDGE ""]
  if {$edge ne "rise" && $edge ne "fall"} {
    puts stderr "$script: EDGE is $edge, not rise or fall"
    exit 2
  }
}

if {[catch {
  read_liberty $lib
  read_verilog $verilog
  set linked [link_design -no_black_boxes $top]
} msg]} {
  puts stderr "$script: $msg"
  exit 1
}
if {!$linked} {
  puts stderr "$script: $top does not link against $lib (a cell the library lacks?)"
  exit 1
}
if {[info exists ::env(SDC)] && $::env(SDC) ne ""} {
  if {[catch {read_sdc $::env(SDC)} msg]} {
    puts stderr "$script: $::env(SDC): $msg"
    exit 1
  }
}
