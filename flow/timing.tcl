# ----------------------------------------------------------------------
# timing.tcl  Routed timing of the controller at one corner
# ----------------------------------------------------------------------

# Routed design at one corner
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db   $::env(TIMING_ODB)
read_sdc  $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Derate, 5% each way (OpenSTA takes -late and -early in separate commands)
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# Report
set report $::env(TIMING_REPORT)
set stream [open $report w]
puts $stream "corner $::env(TIMING_CORNER)"
puts $stream "check setup"
close $stream
report_checks -path_delay max -format slack_only -digits 4 >> $report

set stream [open $report a]
puts $stream "check hold"
close $stream
report_checks -path_delay min -format slack_only -digits 4 >> $report

# Worst paths and limits, for the log
report_parasitic_annotation
report_checks -path_delay max -fields {slew capacitance fanout} -digits 4
report_checks -path_delay min -fields {slew capacitance fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
