# Clezta sequencer sign-off timing

# routed design at one library corner
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIBRARY)
read_sdc $::env(CONSTRAINTS)
set_propagated_clock [all_clocks]

# ORFS extracts with the platform's one rule set, so both corners see the same nominal parasitics.
read_spef $::env(RESULTS_DIR)/6_final.spef

# fail on anything left untimed
# The first stages of the synchronisers have no hold check, since their inputs have no clock;
# every other endpoint must be timed both ways.
with_output_to_variable setup_report {
  check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks -multiple_clock
}
puts $setup_report
foreach line [split [string trim $setup_report] "\n"] {
  set line [string trim $line]
  if { [regexp {^Warning: There (is|are) [0-9]+ unconstrained endpoints?\.$} $line] } {
    continue
  }
  if { ![regexp {^[a-z]+_sync\[0\]\S*/D$} $line] } {
    error "check_setup: $line"
  }
}

# worst setup and hold paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if { abs($setup) > 1e3 || abs($hold) > 1e3 } {
  error "no timed path: worst setup slack $setup, hold $hold"
}
puts [format "timing %s setup %.4f hold %.4f" $::env(CORNER) $setup $hold]
