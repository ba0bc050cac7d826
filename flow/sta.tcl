# DERATED TIMING OF THE ROUTED LOGIC AT ONE CORNER
# Environment: STOLVO_CORNER, STOLVO_LIBS, STOLVO_NETLIST, STOLVO_SPEF, STOLVO_SDC, STOLVO_DERATE.
# One corner is loaded per run, so the divided clocks' latencies never mix corners.

fconfigure stdout -buffering line

foreach lib $::env(STOLVO_LIBS) {
  read_liberty $lib
}
read_verilog $::env(STOLVO_NETLIST)
link_design stolvo_logic
if {$::env(STOLVO_SPEF) ne ""} {
  read_spef $::env(STOLVO_SPEF)
}
set ::stolvo_corner $::env(STOLVO_CORNER)
read_sdc $::env(STOLVO_SDC)
set_propagated_clock [all_clocks]

# PATHS
# A path end lives only until the next search, so each one is read as soon as it is found.
proc summary {path_end} {
  if {$path_end eq ""} {
    return {}
  }
  set points [get_property $path_end points]
  set delay [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
  return [dict create slack [get_property $path_end slack] delay $delay \
    from [get_full_name [get_property $path_end startpoint]] \
    to [get_full_name [get_property $path_end endpoint]]]
}

proc worst {delay args} {
  return [summary [lindex [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1 {*}$args] 0]]
}

proc between {delay from to} {
  return [summary [lindex [find_timing_paths -path_delay $delay -from $from -to $to] 0]]
}

# UNDERATED REFERENCE
# The constraints carry the derate for the flow's repairs; it is taken off here and set again
# from STOLVO_DERATE, so that the figure read back is this run's own.
unset_timing_derate
set setup_plain [worst max]
set hold_plain [worst min]

# DERATE
set derate $::env(STOLVO_DERATE)
set_timing_derate -late [expr {1.0 + $derate}]
set_timing_derate -early [expr {1.0 - $derate}]

# The derate in force is read back from the same two paths, not from the setting.
set setup_again [between max [dict get $setup_plain from] [dict get $setup_plain to]]
set hold_again [between min [dict get $hold_plain from] [dict get $hold_plain to]]
puts [format "derate_late = %.5f" [expr {[dict get $setup_again delay] / [dict get $setup_plain delay]}]]
puts [format "derate_early = %.5f" [expr {[dict get $hold_again delay] / [dict get $hold_plain delay]}]]

# SLACK
set setup [worst max]
set hold [worst min]
puts [format "setup_slack_ps = %.2f" [dict get $setup slack]]
puts [format "setup_endpoint = %s" [dict get $setup to]]
puts [format "hold_slack_ps = %.2f" [dict get $hold slack]]
puts [format "hold_endpoint = %s" [dict get $hold to]]
foreach clock {tx_ck2 tx_ck1 rx_ck2 rx_ck1} {
  foreach delay {max min} {
    set path [worst $delay -path_group $clock]
    if {$path ne {}} {
      puts [format "%s_slack_ps %s = %.2f" $delay $clock [dict get $path slack]]
    }
  }
}

# PORTS
foreach {name pins} {tx_d {tx_d[*]} rx_d {rx_d[*]}} {
  set direction [expr {$name eq "tx_d" ? "-to" : "-from"}]
  foreach delay {max min} {
    set path [worst $delay $direction [get_ports $pins]]
    puts [format "port_%s_slack_ps %s = %.2f" $delay $name [dict get $path slack]]
  }
}

# CLOCK INSERTION
report_clock_latency -digits 2
puts "end of report"
