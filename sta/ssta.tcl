# OpenSTA's statistical path (sta_pocv_mode normal) of one chain and input edge on an LVF
# library, read by sifta.checks.path: each stage's delay and sigma from the library's
# ocv_sigma tables, then each output's late arrival, mean and sigma, in ns.
#
#   LIB=build/lib/sifta_ss_100C_1v60_lvf.lib VERILOG=sta/path_tied.v TOP=path_tied \
#     SDC=chain.sdc FROM=IN EDGE=rise sta -no_init -no_splash -exit sta/ssta.tcl
#
# Prints, for each output: ssta OUT rise MEAN SIGMA fall MEAN SIGMA. With
# sta_pocv_quantile 0 the arrivals are the means; stage variances add as independent.

set script ssta
set sta_pocv_mode normal
set sta_pocv_quantile 0
set chain_edge 1
source [file join [file dirname [info script]] read.tcl]

report_checks -${edge}_from [get_ports $from] -to [all_outputs] -unconstrained \
  -path_delay max -group_path_count 100 -endpoint_path_count 1 \
  -fields {slew cap variation} -digits 6

# "r MIN[SIGMA]:MAX[SIGMA] f MIN[SIGMA]:MAX[SIGMA]": the late (max) arrival of each edge
set num {(-?[0-9.]+)\[(-?[0-9.]+)\]}
foreach port [get_ports [all_outputs]] {
  set name [get_full_name $port]
  sta::redirect_string_begin
  report_arrival -report_variance -digits 6 $port
  set arrival [sta::redirect_string_end]
  if {![regexp "r $num:$num f $num:$num" $arrival -> r_lo r_los r_hi r_his f_lo f_los f_hi f_his]} {
    puts stderr "ssta: report_arrival of $name printed what this script cannot read: $arrival"
    exit 1
  }
  puts "ssta $name rise $r_hi $r_his fall $f_hi $f_his"
}
