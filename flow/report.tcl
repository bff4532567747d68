# openroad, through the flow's run target once the final stage is written

define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set_propagated_clock [all_clocks]

# worst slack of each path group
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        puts "slack $check $corner"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
    }
}
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format end -group_path_count 3 -digits 4
    report_checks -path_delay min -scenes $corner -format end -group_path_count 3 -digits 4
}

# routing rules and antennas
set drc_report $::env(REPORTS_DIR)/6_final_drc.rpt
file delete $drc_report
drt::check_drc -output_file $drc_report
puts "drc report $drc_report"
check_antennas -report_file $::env(REPORTS_DIR)/6_final_antennas.log
