# ----------------------------------------------------------------------------
# slack.tcl: worst setup and hold slack of the routed block
# ----------------------------------------------------------------------------
# One library corner a session, so no generated latency mixes two corners.
# Reads RESULTS (the flow's results folder), LIBS (that corner's Liberty
# files), SDC and CORNER from the environment.

foreach lib $::env(LIBS) {
  read_liberty $lib
}
read_db   $::env(RESULTS)/6_final.odb
read_sdc  $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Figures, in the libraries' ps
# ----------------------------------------------------------------------------
puts "slack corner $::env(CORNER)"
puts "slack setup_ps [format %.3f [sta::worst_slack -max]]"
puts "slack hold_ps [format %.3f [sta::worst_slack -min]]"
puts "slack setup_tns_ps [format %.3f [sta::total_negative_slack -max]]"
puts "slack hold_tns_ps [format %.3f [sta::total_negative_slack -min]]"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
