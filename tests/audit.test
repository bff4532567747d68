package require tcltest
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
foreach library {rawfile measure edge_audit} {
    source [file join $scripts $library.tcl]
}
source [file join $here cases rawwriter.tcl]
source [file join $here cases audit_cases.tcl]
set rtl [file join $here .. rtl sequencer.sv]
set auditScratch [makeDirectory audit_scratch]

proc audit_problems {raw} {
    return [dict get [edge_audit::check $raw [edge_audit::schedule $::rtl] 0.6] problems]
}

proc audit_events {events} {
    return [auditcase::record $events [auditcase::standard_park] [auditcase::standard_codes] \
        [auditcase::standard_stop]]
}

proc write_case {name raw log} {
    set rawPath [file join $::auditScratch $name.raw]
    set columns [lmap vector [dict get $raw names] {dict get $raw data $vector}]
    rawwriter::write $rawPath [dict get $raw names] $columns
    set logPath [file join $::auditScratch $name.log]
    set channel [open $logPath w]
    puts -nonewline $channel $log
    close $channel
    return [list $rawPath $logPath]
}

set behind "XSPICE time is behind vtime:\nXSPICE 1.2e-06\nCosim  1.2e-06\n"

# schedule from the RTL

test audit-schedule {the window and wake cycles come from the RTL's levels function} -body {
    set schedule [edge_audit::schedule $rtl]
    list [edge_audit::levels $schedule window 149 8] [edge_audit::levels $schedule window 150 8] \
        [edge_audit::levels $schedule window 208 8] [edge_audit::levels $schedule window 308 8] \
        [edge_audit::levels $schedule wake 99 0] [edge_audit::levels $schedule wake 390 0] \
        [dict get $schedule wake_length] [dict get $schedule window_length]
} -result {{1 1 0 0 0 0} {0 1 0 0 0 0} {0 0 0 1 0 1} {0 1 0 0 0 0} {0 1 0 0 1 0} {0 1 1 0 0 0} 400 500}

test audit-schedule-garbled {an RTL without its levels function fails the audit} -body {
    set path [file join $auditScratch garbled.sv]
    set channel [open $path w]
    puts $channel "module sequencer; localparam logic \[5:0\] PARKED = 6'b010010; endmodule"
    close $channel
    edge_audit::schedule $path
} -returnCodes error -match glob -result {edge audit:*}

test audit-vectors {the audit's vectors make one save line} -body {
    list [llength [edge_audit::vectors]] [string first "\n" [concat v(adc) [edge_audit::vectors]]]
} -result {9 -1}

# clean and void records

test audit-clean {a record whose edges sit on their cycles passes, with two whole windows} -body {
    set result [edge_audit::check [auditcase::clean] [edge_audit::schedule $rtl] 0.6]
    list [dict get $result problems] [dict get $result windows] [expr {[dict get $result edges] > 30}]
} -result {{} 2 1}

test audit-slipped-cycle {a record that gains a cycle in its second window fails} -body {
    set events [auditcase::shift_from [auditcase::clean_events] 1080 -1]
    set problems [audit_problems [audit_events $events]]
    list [expr {[llength $problems] > 0}] [llength [lsearch -all -glob $problems "*499 cycles long*"]]
} -result {1 1}

test audit-slipped-late {a record that gains a cycle after cycle 150 of a window fails} -body {
    set events [auditcase::shift_from [auditcase::clean_events] [expr {451 + 1000 + 151}] -1]
    set problems [audit_problems [audit_events $events]]
    expr {[llength [lsearch -all -glob $problems "RST fall due at window 3*-1 cycles off*"]] == 1}
} -result 1

test audit-edge-late {one HOLD fall a cycle late fails, and only that edge is named} -body {
    set events [auditcase::shift_one [auditcase::clean_events] hold fall [expr {951 + 8 + 300}] 1]
    audit_problems [audit_events $events]
} -match glob -result {{HOLD fall due at window 2 (COARSE 8) cycle 308 * is missing, found 1 cycles off at *} {HOLD fall at * (window 2 cycle 309) is not due}}

test audit-edge-early {one RST rise a cycle early fails} -body {
    set events [auditcase::shift_one [auditcase::clean_events] rst rise [expr {951 + 8 + 248}] -1]
    llength [audit_problems [audit_events $events]]
} -result 2

test audit-window-501 {a window of 501 cycles fails} -body {
    set events [auditcase::shift_from [auditcase::clean_events] 951 1]
    set problems [audit_problems [audit_events $events]]
    list [expr {[llength $problems] > 0}] [llength [lsearch -all -glob $problems "*501 cycles long*"]]
} -result {1 1}

test audit-coarse {edges at another COARSE than the record's fail} -body {
    set events [auditcase::schedule 51 {8 9 16}]
    expr {[llength [audit_problems [audit_events $events]]] > 0}
} -result 1

test audit-wake-short {a wake count two cycles short fails} -body {
    set events [auditcase::schedule 49 {8 8 16}]
    lsearch -inline -glob [audit_problems [audit_events $events]] "*wake count*"
} -match glob -result {the wake count after the release at 100.025 ns ends 399 cycles after it*}

test audit-wake-sync {a wake count one cycle later, as the synchroniser may give, passes} -body {
    audit_problems [audit_events [auditcase::schedule 52 {8 8 16}]]
} -result {}

test audit-missing-output {a record without HOLD fails} -body {
    edge_audit::check [auditcase::record [auditcase::clean_events] [auditcase::standard_park] \
        [auditcase::standard_codes] [auditcase::standard_stop] v(seq_hold_a)] [edge_audit::schedule $rtl] 0.6
} -returnCodes error -match glob -result {*no vector 'v(seq_hold_a)'*}

test audit-missing-coarse {a record without COARSE fails} -body {
    edge_audit::check [auditcase::record [auditcase::clean_events] [auditcase::standard_park] \
        [auditcase::standard_codes] [auditcase::standard_stop] v(seq_coarse_code)] [edge_audit::schedule $rtl] 0.6
} -returnCodes error -match glob -result {*no vector 'v(seq_coarse_code)'*}

test audit-never-released {a record whose PARK_N stays low fails} -body {
    edge_audit::check [auditcase::record {} {{0.0 0.0}} [auditcase::standard_codes] \
        [auditcase::standard_stop]] [edge_audit::schedule $rtl] 0.6
} -returnCodes error -match glob -result {*never released*}

test audit-stuck {a record whose sequencer never starts fails} -body {
    audit_problems [auditcase::record {} [auditcase::standard_park] [auditcase::standard_codes] \
        [auditcase::standard_stop]]
} -match glob -result {{no LASER rise follows the release at 100.025 ns}}

test audit-park {edges while parked are skipped, and a second wake count is audited} -body {
    # park at 1.5 us in window 1, release again at 2.1 us
    set second [auditcase::schedule 1052 {8 8}]
    set park {{0.0 0.0} {100.0e-9 0.0} {100.05e-9 1.2} {1.5e-6 1.2} {1.50005e-6 0.0}
        {2.1e-6 0.0} {2.10005e-6 1.2}}
    set raw [auditcase::record [concat [auditcase::parked_first] $second] $park {{0.0 8}} 3.95e-6]
    set result [edge_audit::check $raw [edge_audit::schedule $rtl] 0.6]
    list [dict get $result problems] [dict get $result windows]
} -result {{} 1}

test audit-park-slip {a slip after the second wake count still fails} -body {
    set park {{0.0 0.0} {100.0e-9 0.0} {100.05e-9 1.2} {1.5e-6 1.2} {1.50005e-6 0.0}
        {2.1e-6 0.0} {2.10005e-6 1.2}}
    set second [auditcase::shift_from [auditcase::schedule 1052 {8 8}] 1800 -1]
    set raw [auditcase::record [concat [auditcase::parked_first] $second] $park {{0.0 8}} 3.95e-6]
    expr {[llength [dict get [edge_audit::check $raw [edge_audit::schedule $rtl] 0.6] problems]] > 0}
} -result 1

# whole runs: record and log

test audit-run-clean {a clean run prints its warning count and windows} -body {
    lassign [write_case clean [auditcase::clean] "$behind$behind${behind}done\n"] rawPath logPath
    edge_audit::run $rawPath $logPath $rtl 0.6
} -result {{cosim_warnings = 3} {cosim_windows = 2}}

test audit-run-void {a run with a slipped cycle is void whatever its warning count} -body {
    set events [auditcase::shift_from [auditcase::clean_events] 1080 -1]
    lassign [write_case void [audit_events $events] "done\n"] rawPath logPath
    edge_audit::run $rawPath $logPath $rtl 0.6
} -returnCodes error -match glob -result {*0 d_cosim warnings*void*499 cycles long*}

test audit-run-no-log {a run without its ngspice log fails} -body {
    lassign [write_case nolog [auditcase::clean] ""] rawPath logPath
    edge_audit::run $rawPath [file join $auditScratch absent.log] $rtl 0.6
} -returnCodes error -match glob -result {edge audit: cannot read *}

