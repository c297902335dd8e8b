# ==============================================================================
# slack.tcl   routed sequencer, setup and hold slack per corner
# ==============================================================================

define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_db   $::env(FINAL_ODB)
read_sdc  $::env(SDC_FILE)
read_spef $::env(FINAL_SPEF)

# The SDC carries the derate already, and it is set here again so that the
# figures hold whatever the SDC says.
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Worst slack of each corner
# ------------------------------------------------------------------------------
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        puts "slack $corner $check"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3
    }
}
puts "slack end"
