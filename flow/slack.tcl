source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

foreach corner $::env(CORNERS) {
    puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -min]]"
}
