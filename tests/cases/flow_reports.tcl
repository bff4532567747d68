# report excerpts in the formats of flow/report.tcl, drt::check_drc and check_antennas

namespace eval flowcase {}

proc flowcase::table {check corner rows} {
    set lines [list "slack $check $corner" \
        "Group                                    Slack" \
        "----------------------------------------------"]
    foreach {group slack} $rows {
        lappend lines [format "%-40s%s" $group $slack]
    }
    lappend lines ""
    return [join $lines \n]
}

# slow and fast tables with the given worst clk slacks
proc flowcase::report {setup_slow setup_fast hold_slow hold_fast} {
    set text "\[INFO ODB-0227\] LEF file: sg13g2_tech.lef\n"
    append text [table setup slow [list asynchronous 0.6732 "path delay" 1.6389 clk $setup_slow]] \n
    append text [table hold slow [list asynchronous 0.6743 clk $hold_slow]] \n
    append text [table setup fast [list asynchronous 1.4557 "path delay" 1.8533 clk $setup_fast]] \n
    append text [table hold fast [list asynchronous 0.2727 clk $hold_fast]] \n
    append text "max_delay/setup group clk\n\n"
    append text "\[INFO ANT-0002\] Found 0 net violations.\n"
    append text "\[INFO ANT-0001\] Found 0 pin violations.\n"
    return $text
}

proc flowcase::drc {count} {
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "violation type: Metal Spacing" \
            "\tsrcs: net:net18 net:VDD" \
            "\tbbox = (32.7850, 64.9950) - (32.9050, 65.2050) on Layer Metal1"
    }
    return [join $lines \n]
}
