# ==============================================================================
# report.tcl : routed register at one Liberty corner
# ==============================================================================

set corner $::env(ALDER_CORNER)

read_db      $::env(ALDER_ODB)
read_liberty $::env(ALDER_LIB)
read_sdc     $::env(ALDER_SDC)
read_spef    $::env(ALDER_SPEF)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Slack with a 5% derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

check_setup -verbose -unconstrained_endpoints -no_clock -loops

puts "alder_flow $corner endpoints [llength [sta::endpoints]]"
puts "alder_flow $corner setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "alder_flow $corner hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "alder_flow $corner unrouted_nets $unrouted"
puts "alder_flow $corner antenna_nets [check_antennas]"
