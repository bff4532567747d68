package require tcltest
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow.tcl]
source [file join $here cases flow_reports.tcl]

# slack tables

test flow-slack-known {each table gives its smallest slack} -body {
    set tables [flow::slack_tables [flowcase::report 0.1820 1.0518 0.2845 0.1203]]
    list [dict get $tables {setup slow}] [dict get $tables {setup fast}] \
        [dict get $tables {hold slow}] [dict get $tables {hold fast}]
} -result {0.1820 1.0518 0.2845 0.1203}

test flow-slack-negative {a negative slack keeps its sign} -body {
    dict get [flow::slack_tables [flowcase::report -0.0235 1.0518 0.2845 0.1203]] {setup slow}
} -result -0.0235

test flow-worst-slow {the slow corner's setup and the fast corner's hold are the worst} -body {
    flow::worst_slacks [flow::slack_tables [flowcase::report 0.1820 1.0518 0.2845 0.1203]]
} -result {setup 0.1820 hold 0.1203}

test flow-worst-fast {the fast corner's setup and the slow corner's hold are the worst} -body {
    flow::worst_slacks [flow::slack_tables [flowcase::report 1.0518 0.1820 0.1203 0.2845]]
} -result {setup 0.1820 hold 0.1203}

test flow-missing-corner {a report without the fast hold table fails} -body {
    set text [flowcase::report 0.1820 1.0518 0.2845 0.1203]
    regsub {slack hold fast.*?\n\n} $text {} text
    flow::worst_slacks [flow::slack_tables $text]
} -returnCodes error -result {no hold slack at the fast corner}

test flow-garbled-row {a garbled slack row fails} -body {
    flow::slack_tables [string map {0.2845 0.28x5} [flowcase::report 0.1820 1.0518 0.2845 0.1203]]
} -returnCodes error -match glob -result {unparsed line in slack table 'hold slow'*}

test flow-no-paths {a table without rows fails} -body {
    flow::slack_tables "slack setup slow\nNo paths found.\n"
} -returnCodes error -match glob -result {unparsed line*}

test flow-empty-table {a table header alone fails} -body {
    flow::slack_tables "slack setup slow\n\nslack hold slow\nGroup Slack\n----\nclk 0.1\n"
} -returnCodes error -result {slack table 'setup slow' has no rows}

test flow-empty-report {an empty report fails} -body {
    flow::worst_slacks [flow::slack_tables ""]
} -returnCodes error -result {no setup slack at the slow corner}

# violations

test flow-drc-clean {an empty DRC report counts nothing} -body {
    flow::drc_count ""
} -result 0

test flow-drc-three {three violations count three} -body {
    flow::drc_count [flowcase::drc 3]
} -result 3

test flow-drc-garbled {an unknown line in the DRC report fails} -body {
    flow::drc_count "[flowcase::drc 1]\nsegmentation fault"
} -returnCodes error -match glob -result {unparsed line in the DRC report*}

test flow-drc-cut {a violation cut off before its box fails} -body {
    flow::drc_count "violation type: Short\n\tsrcs: net:a net:b"
} -returnCodes error -result {DRC violation without a bounding box}

test flow-antenna-count {the antenna summary gives its net count} -body {
    flow::antenna_count [string map {"Found 0 net" "Found 2 net"} [flowcase::report 0.1 0.1 0.1 0.1]]
} -result 2

test flow-antenna-missing {a log without the antenna summary fails} -body {
    flow::antenna_count "\[INFO ANT-0001\] Found 0 pin violations."
} -returnCodes error -match glob -result {expected one antenna summary*}

test flow-missing-report {a missing report file fails} -body {
    flow::read_text [file join [tcltest::temporaryDirectory] no_such_report.rpt]
} -returnCodes error -match glob -result {missing report*}
