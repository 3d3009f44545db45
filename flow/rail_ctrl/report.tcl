# ------------------------------------------------------------------------------
# report.tcl    routed rail_ctrl timed at the slow and fast corners
# ------------------------------------------------------------------------------

foreach name {RESULTS_DIR REPORTS_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists ::env($name)]} {
        puts stderr "report.tcl: $name is not set"
        exit 1
    }
}
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

# routed design
read_db   $results/6_final.odb
read_sdc  $::env(SDC_FILE)
read_spef $results/6_final.spef

# An unconstrained port would drop out of the slack, so the check must be empty.
check_setup -verbose -unconstrained_endpoints -no_input_delay > $reports/sta_check_setup.rpt

# setup and hold at each corner
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -digits 4 -fields {slew cap input_pins} \
        > $reports/sta_${corner}_setup.rpt
    report_checks -corner $corner -path_delay min -digits 4 -fields {slew cap input_pins} \
        > $reports/sta_${corner}_hold.rpt
}
