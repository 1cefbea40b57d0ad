# the routed block with both corners' Liberty and the flow's extracted parasitics
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach file $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $file
    }
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# port delays against the built tree
set ::clock_tree_built 1
source $::env(INGAVAR_SDC)
set_propagated_clock [all_clocks]
check_setup -verbose > $::env(REPORTS_DIR)/figures_check_setup.rpt

# worst slack at each corner, recovery and removal included
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    if {$setup > 1e20 || $hold > 1e20} {
        error "no constrained path at corner $corner"
    }
    puts [format "corner %s setup %.4f hold %.4f" $corner $setup $hold]
    report_checks -path_delay max -corner $corner -format full_clock_expanded > $::env(REPORTS_DIR)/figures_setup_$corner.rpt
    report_checks -path_delay min -corner $corner -format full_clock_expanded > $::env(REPORTS_DIR)/figures_hold_$corner.rpt
}
