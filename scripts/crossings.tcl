# Every run gets a folder of its own, and at most runLimit of them run side by
# side, the skew runs first since they take longest.

set config bench/crossings.toml
set crossings {slow_cold ff_low_hot ss_passives_bcs ff_passives_wcs}
set crossingText {
    slow_cold       {ss, 1.08 V, 0 C}
    ff_low_hot      {ff, 1.08 V, 85 C}
    ss_passives_bcs {ss, 1.08 V, 0 C, res and cap bcs}
    ff_passives_wcs {ff, 1.32 V, 85 C, res and cap wcs}
}
set blocks {
    front_end     gate_edge
    delay_line    skew
    tap_mux       skew
    reset_driver  skew
    amplifier     stability
    amplifier     inl
    bias          startup
    supply_switch powerdown
}
set logFolder build/crossings
set runLimit 6

# one bench at one crossing, in its own run folder
proc run_command {bench crossing} {
    global config logFolder
    return "signoff sim $config $bench --corner $crossing --samples 0\
        --out $logFolder/runs/$bench.$crossing > $logFolder/$bench.$crossing.log 2>&1 || true"
}

proc start_next {} {
    global queue running
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue job]
    set pipe [open [list |sh -c [run_command {*}$job]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list finish $pipe]
    incr running
}

proc finish {pipe} {
    global running done
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    incr running -1
    start_next
    if {$running == 0} {
        set done 1
    }
}

# verdicts: signoff's 'row NAME, VERDICT: FIGURE' lines, or the figures alone
proc verdicts {log bench crossing} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row verdict figure]} {
            regsub { at [a-z_]+(;.*)?$} $figure {} figure
            lappend result [list $row $figure $verdict]
        }
    }
    if {[llength $result] == 0} {
        foreach line [split $log \n] {
            if {[string match "$bench $crossing: *" $line]} {
                lappend result [list "" [string range $line [string length "$bench $crossing: "] end] \
                    "no row at this crossing, figures only"]
            }
        }
    }
    return $result
}

# every bench once, with the blocks that it covers
set benches {}
foreach {block bench} $blocks {
    dict lappend covered $bench $block
    if {$bench ni $benches} {
        lappend benches $bench
    }
}

# -report writes the table again from the logs of the last run
if {$argv ne "-report"} {
    file delete -force $logFolder
    file mkdir $logFolder
    set queue {}
    foreach bench [concat skew [lsearch -all -inline -not $benches skew]] {
        foreach crossing $crossings {
            lappend queue [list $bench $crossing]
        }
    }
    puts "crossings: [llength $queue] runs, at most $runLimit at a time"
    set running 0
    set done 0
    for {set slot 0} {$slot < $runLimit} {incr slot} {
        start_next
    }
    vwait done
}

set failures 0
set rows {}
foreach bench $benches {
    set blockList [join [dict get $covered $bench] ", "]
    foreach crossing $crossings {
        set logFile $logFolder/$bench.$crossing.log
        set log ""
        if {[file exists $logFile]} {
            set channel [open $logFile]
            set log [read $channel]
            close $channel
        }
        # signoff sim also exits non-zero on a missed row, which is a verdict
        set found [verdicts $log $bench $crossing]
        if {[llength $found] == 0 || [string match "*not measured*" $log]} {
            incr failures
            set found [list [list "" "" "run failed, see $logFile"]]
        }
        foreach item $found {
            lassign $item row figure verdict
            lappend rows [list $bench $blockList [dict get $crossingText $crossing] $row $figure $verdict]
        }
    }
}

# reStructuredText table
proc rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [string trimright [join [lmap cell $header width $widths {format %-*s $width $cell}] "  "]] $rule]
    foreach row $rows {
        set cells [lmap cell $row width $widths {format %-*s $width [expr {$cell eq "" ? "none" : $cell}]}]
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

set channel [open doc/crossings.rst w]
puts $channel "Crossings\n=========\n"
puts $channel "Each block's shortest bench was run once at the crossings that the\
specification's ranges allow beyond the three sign-off corners: slow and cold\
(the corner slow_cold), fast and hot at the low supply, and each process corner\
with the passives of the other extreme. The verdicts are those that\
``signoff sim`` prints for the specification's rows, on the netlists that\
sign-off simulates. This file\
is written by ``make crossings`` (scripts/crossings.tcl) and is not part of CI.\n"
puts $channel [rst_table {Bench Blocks Crossing Row Figure Verdict} $rows]
close $channel
puts "crossings: doc/crossings.rst written, $failures runs failed"
exit [expr {$failures > 0}]
