# ==============================================================================
# corner_slacks.tcl : worst routed slacks at one Liberty corner
# ==============================================================================

# One corner is loaded at a time, so no latency or slew of the other corner
# can enter the paths.
foreach name {SLACK_LIB RESULTS_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "corner_slacks.tcl: $name is not set"
        exit 2
    }
}

read_liberty $::env(SLACK_LIB)
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
