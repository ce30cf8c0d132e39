#-------------------------------------------------------------------------------
# sta.tcl  routed band_select timed at one corner, derated
#-------------------------------------------------------------------------------
set results $::env(RESULTS)
set derate  0.05

#---- routed design -------------------------------------------------------------
read_liberty $::env(LIBERTY)
read_verilog $results/6_final.v
link_design  band_select
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

#---- on-chip variation ---------------------------------------------------------
# This OpenSTA takes -early and -late in separate commands.
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]
puts "derate_pct [expr {100.0 * $derate}]"

#---- slack of every output -----------------------------------------------------
# An untimed output prints an infinite slack, which report.py fails.
foreach port [get_ports -filter "direction == output" *] {
  set name [get_full_name $port]
  puts "slack_max $name [get_property $port slack_max]"
  puts "slack_min $name [get_property $port slack_min]"
}
report_checks -path_delay min_max -format full_clock_expanded -digits 3
