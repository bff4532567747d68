# Every run gets a folder of its own, and at most runLimit of them run side by
# side, the skew runs first since they take longest.

set config bench/crossings.toml
set crossings {slow_cold ff_low_hot ss_passives_bcs ff_passives_wcs ff_high_cold ss_low_hot}
set crossingText {
    slow_cold       {ss, 1.08 V, 0 C}
    ff_low_hot      {ff, 1.08 V, 85 C}
    ss_passives_bcs {ss, 1.08 V, 0 C, res and cap bcs}
    ff_passives_wcs {ff, 1.32 V, 85 C, res and cap wcs}
    ff_high_cold    {ff, 1.32 V, 0 C}
    ss_low_hot      {ss, 1.08 V, 85 C}
}
set crossingTemp {
    slow_cold 0 ff_low_hot 85 ss_passives_bcs 0 ff_passives_wcs 85 ff_high_cold 0 ss_low_hot 85
}

# Rows that pin a temperature of their own would add a run at each crossing.
# Every run is made at its crossing's temperature instead, so these rows
# repeat the plain ones and are left out of the table.
set pinnedRows {
    skew_step_min_fast_cold skew_step_max_fast_cold skew_range_fast_cold
    skew_step_min_slow_hot skew_step_max_slow_hot skew_range_slow_hot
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
# The photodiode's 200 ohm and 1 pF alone recover with 200 ps, so a gate-edge
# tail fit under that is not the photodiode's recovery and is not printed.
set fixtureTau 200

set logFolder build/crossings
set runLimit 6

# one bench at one crossing, in its own run folder
proc run_command {bench crossing} {
    global config logFolder crossingTemp
    set temp [dict get $crossingTemp $crossing]
    return "signoff sim $config $bench --corner $crossing --at temp=$temp --samples 0\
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
    global pinnedRows
    set result {}
    set ran 0
    foreach line [split $log \n] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row verdict figure]} {
            set ran 1
            if {$row in $pinnedRows} {
                continue
            }
            regsub { at [a-z_]+( temp=[-0-9.]+)?(;.*)?$} $figure {} figure
            lappend result [list $row $figure $verdict]
        }
    }
    if {!$ran} {
        foreach line [split $log \n] {
            if {[regexp "^$bench $crossing( temp=\\S+)?: (.*)\$" $line -> temp figures]} {
                lappend result [list "" $figures "no row at this crossing, figures only"]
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
            if {$bench eq "gate_edge" && [regexp {^(\S+) ps } $figure -> tau] && $tau < $fixtureTau} {
                set figure "not given, fit under $fixtureTau ps"
            }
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
(the corner slow_cold), fast and hot at the low supply, fast and cold at the\
high supply, slow and hot at the low supply, and each process corner with the\
passives of the other extreme. The verdicts are those that ``signoff sim``\
prints for the specification's rows, on the netlists that sign-off simulates.\
A gate-edge figure under 200 ps, the time constant of the photodiode's 200 ohm\
and 1 pF alone, is not the photodiode's recovery and is not given. This file\
is written by\
``make crossings`` (scripts/crossings.tcl) and is not part of CI.\n"
puts $channel [rst_table {Bench Blocks Crossing Row Figure Verdict} $rows]

# the misses once more in words, below the table
set missed {}
foreach row $rows {
    lassign $row bench blockList crossing name figure verdict
    if {[string match "missed*" $verdict]} {
        lappend missed "$name at $crossing reads $figure"
    }
}
if {[llength $missed] == 0} {
    puts $channel "\nEvery row in the table is met."
} else {
    puts $channel "\nMissed in this run: [join $missed {; }]."
}
close $channel
puts "crossings: doc/crossings.rst written, $failures runs failed"
exit [expr {$failures > 0}]
