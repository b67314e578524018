# ------------------------------------------------------------------------
# report.tcl               routed timing at the slow and fast corners
# ------------------------------------------------------------------------

source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------

foreach {corner rules} [list slow $::env(SLOW_RCX_RULES) fast $::env(FAST_RCX_RULES)] {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $::env(RESULTS_DIR)/5_route_$corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS_DIR)/5_route_$corner.spef
}

# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

# The report is written under a temporary name and renamed at the end, so a
# session that stops early leaves none.
set report $::env(REPORTS_DIR)/5_corners.rpt
set partial $report.partial
file delete -force $report $partial

proc section {file title} {
    set channel [open $file a]
    puts $channel "\n### $title"
    close $channel
}

section $partial "setup slow"
report_checks -path_delay max -corner slow -group_path_count 3 -digits 3 -format full_clock_expanded >> $partial
section $partial "hold fast"
report_checks -path_delay min -corner fast -group_path_count 3 -digits 3 -format full_clock_expanded >> $partial

file rename $partial $report
