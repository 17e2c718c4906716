# OpenSTA's nominal timed path of one chain and input edge on a written library, read by
# sifta.checks.path (bench path, --sta): one path to each output, full digits.
#
#   LIB=build/lib/sifta_tt_025C_1v80.lib VERILOG=sta/path_tied.v TOP=path_tied \
#     SDC=chain.sdc FROM=IN EDGE=rise sta -no_init -no_splash -exit sta/path.tcl
#
# With SPICE (a file prefix), SUBCKTS and MODELS it also writes the path's deck with
# write_path_spice (the chain's one output).

set script path
set chain_edge 1
source [file join [file dirname [info script]] read.tcl]

puts "path_sta $top $edge from $from"
report_checks -${edge}_from [get_ports $from] -to [all_outputs] -unconstrained \
  -path_delay max -group_path_count 100 -endpoint_path_count 1 -format full \
  -fields {cap slew} -digits 6
puts "path_sta end"

if {[info exists ::env(SPICE)] && $::env(SPICE) ne ""} {
  set outputs [get_ports -quiet [all_outputs]]
  if {[llength $outputs] != 1} {
    puts stderr "path: write_path_spice needs a chain of one output, $top has [llength $outputs]"
    exit 1
  }
  if {[catch {
    write_path_spice -path_args [list -${edge}_from $from -to [get_full_name $outputs] \
                                   -unconstrained] \
      -spice_file $::env(SPICE) -lib_subckt_file [env_or SUBCKTS ""] \
      -model_file [env_or MODELS ""] -power VPWR -ground VGND -simulator ngspice
  } msg]} {
    puts stderr "path: write_path_spice: $msg"
    exit 1
  }
  puts "path_sta spice $::env(SPICE)"
}
