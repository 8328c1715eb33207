foreach name {LIBERTY NETLIST SPEF SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

# ONE CORNER
foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(NETLIST)
link_design sequencer
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# DERATED
set worst {}
foreach delay {max min} {
  set path [lindex [find_timing_paths -path_delay $delay] 0]
  if {$path eq ""} {
    error "no $delay path is timed"
  }
  lappend worst $delay [get_property $path startpoint] [get_property $path endpoint]
  puts "==== $delay derated"
  report_checks -path_delay $delay -digits 6
}

puts "==== design rules"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 6

# UNDERATED
# The same two paths again with the derate taken off, so that the ratio of the arrival times shows the derate
# that was in force above.
unset_timing_derate
foreach {delay start end} $worst {
  puts "==== $delay underated"
  report_checks -path_delay $delay -through $start -to $end -digits 6
}
