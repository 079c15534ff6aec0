# ==============================================================================
# slack.tcl  Worst slack of the routed block at each corner
# ==============================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  puts [format "slack %s setup %.4f hold %.4f" $corner $setup $hold]
}
