# Worst slacks of the routed jamrel_ctrl, one library corner at a time
set corner $::env(JAMREL_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(JAMREL_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

report_units
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
