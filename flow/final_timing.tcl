# ---------------------------------------------------------------
# final_timing.tcl   slack of the routed logic at one corner
# ---------------------------------------------------------------
# One Liberty corner a session, on the flow's final database and parasitics
read_liberty $::env(THURS_CORNER_LIB)
read_db      $::env(RESULTS_DIR)/6_final.odb
read_spef    $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(THURS_SDC)

# ---------------------------------------------------------------
# Reports
# ---------------------------------------------------------------
set report $::env(REPORTS_DIR)/final_$::env(THURS_CORNER).rpt
report_checks -path_delay max -format full_clock_expanded -digits 3 > $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
report_tns -digits 3 >> $report
