# ==============================================================================
# power.tcl : routed register power from a gate-level run
# ==============================================================================

read_db      $::env(ALDER_ODB)
read_liberty $::env(ALDER_LIB)
read_sdc     $::env(ALDER_SDC)
read_spef    $::env(ALDER_SPEF)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Switching activity
# ------------------------------------------------------------------------------
# read_vcd matches cell pins only, so the run dumps the ports of every cell.
# Any pin left without a VCD activity would fall back to a default rate.

read_vcd -scope $::env(ALDER_VCD_SCOPE) $::env(ALDER_VCD)

set annotation_file annotation.rpt
report_activity_annotation > $annotation_file
set channel [open $annotation_file]
set annotation [read $channel]
close $channel

set annotated   none
set unannotated none
regexp -line {^vcd\s+(\d+)\s*$}         $annotation -> annotated
regexp -line {^unannotated\s+(\d+)\s*$} $annotation -> unannotated
puts "alder_power typ annotated_pins $annotated"
puts "alder_power typ unannotated_pins $unannotated"

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

report_power -digits 4

lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts "alder_power typ internal_w $internal"
puts "alder_power typ switching_w $switching"
puts "alder_power typ leakage_w $leakage"
puts "alder_power typ total_w $total"
