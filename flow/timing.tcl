# ----------------------------------------------------------------------------
# timing.tcl -- routed sequencer timing at one Liberty corner
# ----------------------------------------------------------------------------

foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_db   $::env(TIMING_ODB)
read_sdc  $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Paths
set details $::env(TIMING_REPORT).paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $details
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $details
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $details
check_setup -verbose >> $details

# Summary
set setup_slack [sta::worst_slack -max]
set hold_slack  [sta::worst_slack -min]
set endpoints   [llength [sta::endpoints]]

# OpenSTA gives an untimed design a slack of about 1e30.
foreach name {setup_slack hold_slack} {
  if {[set $name] > 1e20} {
    set $name inf
  } else {
    set $name [format %.4f [set $name]]
  }
}
set summary [open $::env(TIMING_REPORT) w]
puts $summary "corner = $::env(TIMING_CORNER)"
puts $summary "endpoints = $endpoints"
puts $summary "setup_slack_ns = $setup_slack"
puts $summary "hold_slack_ns = $hold_slack"
puts $summary "status = complete"
close $summary
