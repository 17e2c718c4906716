# OpenSTA in statistical mode (sta_pocv_mode normal) on a written library: times one
# chain of cells from its input port to its output port, each output edge, and prints
# the path's mean and sigma, and each stage's delay and sigma, as OpenSTA reads them
# from the library's LVF tables (ocv_sigma_*). Our own use of the library (SIFTA
# architecture, section 12): the library is read, not re-checked.
#
#   LIB=build/lib/sifta_ss_100C_1v60.lib sta -no_splash -exit sta/lvf_path.tcl
#
# Environment: LIB (required), VERILOG (default sta/lvf_chain.v), TOP (default
# lvf_chain), IN and OUT (the chain's ports, default a and y), SLEW_NS (input
# transition, default 0.1) and LOAD_PF (output load, default 0.01).
# Prints, per output edge:
#   stage <pin> <edge> delay_ns = D sigma_ns = S slew_ns = T
#   path <edge> mean_ns = M sigma_ns = S
# With sta_pocv_quantile 0 the delays are the means. Any error stops the script with
# a non-zero exit (a cell the library lacks fails at link_design).

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  if {$default eq ""} { puts stderr "lvf_path: $name is not set"; exit 2 }
  return $default
}

set lib     [env_or LIB ""]
set verilog [env_or VERILOG sta/lvf_chain.v]
set top     [env_or TOP lvf_chain]
set in_port [env_or IN a]
set out_port [env_or OUT y]
set slew    [env_or SLEW_NS 0.1]
set load    [env_or LOAD_PF 0.01]

set sta_pocv_mode normal
set sta_pocv_quantile 0
if {[catch {
  read_liberty $lib
  read_verilog $verilog
  set linked [link_design -no_black_boxes $top]
} msg]} {
  puts stderr "lvf_path: $msg"
  exit 1
}
if {!$linked} {
  puts stderr "lvf_path: $top does not link against $lib (a cell the library lacks?)"
  exit 1
}
set_input_transition $slew [get_ports $in_port]
set_load $load [get_ports $out_port]

foreach edge {rise fall} {
  set paths [find_timing_paths -from [get_ports $in_port] -${edge}_to [get_ports $out_port] \
               -unconstrained -path_delay max]
  if {[llength $paths] != 1} {
    puts stderr "lvf_path: [llength $paths] paths to the $edge of $out_port, expected 1"
    exit 1
  }
  report_checks -from [get_ports $in_port] -${edge}_to [get_ports $out_port] \
    -unconstrained -fields {slew cap variation} -digits 6
}
# "r MIN[SIGMA]:MAX[SIGMA] f MIN[SIGMA]:MAX[SIGMA]": the late (max) arrival of each edge
sta::redirect_string_begin
report_arrival -report_variance -digits 6 [get_ports $out_port]
set arrival [sta::redirect_string_end]
set num {(-?[0-9.]+)\[(-?[0-9.]+)\]}
if {![regexp "r $num:$num f $num:$num" $arrival -> r_lo r_los r_hi r_his f_lo f_los f_hi f_his]} {
  puts stderr "lvf_path: report_arrival printed what this script cannot read: $arrival"
  exit 1
}
puts "path rise mean_ns = $r_hi sigma_ns = $r_his"
puts "path fall mean_ns = $f_hi sigma_ns = $f_his"
