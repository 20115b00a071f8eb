# ==============================================================================
# report.tcl : final slack at both corners and cell count
# ==============================================================================
# ------------------------------------------------------------------------------
# Design and libraries
# ------------------------------------------------------------------------------
set results $::env(RESULTS_DIR)
set output  $::env(FIGURES_REPORT)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb

# ------------------------------------------------------------------------------
# Constraints and parasitics
# ------------------------------------------------------------------------------
# The project's SDC is read again rather than the flow's rewritten copy, and
# the derates are set once more after it, so the figures always carry them.
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# OpenRCX in the flow writes one SPEF from the platform's rules, which both
# corners read.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# ------------------------------------------------------------------------------
# Paths for the record
# ------------------------------------------------------------------------------
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 3 \
        -fields {slew cap fanout} -digits 3 > $::env(PATHS_DIR)/${corner}_setup.rpt
    report_checks -corner $corner -path_delay min -group_path_count 3 \
        -fields {slew cap fanout} -digits 3 > $::env(PATHS_DIR)/${corner}_hold.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $::env(PATHS_DIR)/electrical.rpt
check_setup -verbose > $::env(PATHS_DIR)/check_setup.rpt

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller]} {
        incr cells
    }
}

set handle [open $output w]
foreach corner {slow fast} {
    puts $handle [format "corner %s setup %.4f" $corner [worst_slack -max -corner $corner]]
    puts $handle [format "corner %s hold %.4f"  $corner [worst_slack -min -corner $corner]]
}
puts $handle "cells $cells"
close $handle
