#!/usr/bin/env tclsh
# tclsh scripts/flow.tcl ?-strict? ?FOLDER?, from the project's root
# FOLDER defaults to $SIGNOFF_DIR/flow when signoff runs it as a command bench.

namespace eval flow {
    variable corners {slow fast}
    variable checks {setup hold}
}

# worst slack of each "slack CHECK CORNER" table that flow/report.tcl prints,
# as a dict keyed by {CHECK CORNER}
proc flow::slack_tables {text} {
    set tables [dict create]
    set key ""
    set rows 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^slack (\S+) (\S+)$} $line -> check corner]} {
            if {$key ne "" && $rows == 0} {
                error "slack table '$key' has no rows"
            }
            set key [list $check $corner]
            if {[dict exists $tables $key]} {
                error "slack table '$key' is printed twice"
            }
            dict set tables $key ""
            set rows 0
            continue
        }
        if {$key eq ""} {
            continue
        }
        if {$line eq ""} {
            if {$rows > 0} {
                set key ""
            }
            continue
        }
        if {[regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {![regexp {^(\S.*?)\s+(-?[0-9]+\.[0-9]+)$} $line -> group slack]} {
            error "unparsed line in slack table '$key': $line"
        }
        set worst [dict get $tables $key]
        if {$worst eq "" || $slack < $worst} {
            dict set tables $key $slack
        }
        incr rows
    }
    if {$key ne "" && $rows == 0} {
        error "slack table '$key' has no rows"
    }
    return $tables
}

# worst over the corners, for each check
proc flow::worst_slacks {tables} {
    variable corners
    variable checks
    set worst [dict create]
    foreach check $checks {
        foreach corner $corners {
            set key [list $check $corner]
            if {![dict exists $tables $key]} {
                error "no $check slack at the $corner corner"
            }
            set slack [dict get $tables $key]
            if {![dict exists $worst $check] || $slack < [dict get $worst $check]} {
                dict set worst $check $slack
            }
        }
    }
    return $worst
}

# violations in a report of drt::check_drc
proc flow::drc_count {text} {
    set count 0
    set open 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$open} {
                error "DRC violation without a bounding box"
            }
            incr count
            set open 1
        } elseif {[regexp {^srcs:} $line] && $open} {
            continue
        } elseif {[regexp {^bbox = \(} $line] && $open} {
            set open 0
        } else {
            error "unparsed line in the DRC report: $line"
        }
    }
    if {$open} {
        error "DRC violation without a bounding box"
    }
    return $count
}

# nets that break the antenna rule, from the log of check_antennas
proc flow::antenna_count {text} {
    set found [regexp -all -line -inline {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $text]
    if {[llength $found] != 2} {
        error "expected one antenna summary in the report log, found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

proc flow::fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc flow::read_text {path} {
    if {![file exists $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::run_make {folder log args} {
    global env
    set here [pwd]
    cd $folder
    set status [catch {exec make -f [file join $env(FLOW_HOME) Makefile] {*}$args >& $log}]
    cd $here
    if {$status} {
        set channel [open $log]
        set lines [split [read $channel] \n]
        close $channel
        error "[join [lrange $lines end-15 end] \n]\nmake $args failed, see $log"
    }
}

proc flow::main {arguments} {
    global env
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root

    set strict 0
    set folder ""
    foreach argument $arguments {
        if {$argument eq "-strict"} {
            set strict 1
        } elseif {$folder eq "" && ![string match -* $argument]} {
            set folder [file normalize $argument]
        } else {
            fail "unknown argument $argument"
        }
    }
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            fail "give a folder, or run under signoff, which sets SIGNOFF_DIR"
        }
        set folder [file normalize [file join $env(SIGNOFF_DIR) flow]]
    }
    if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
        fail "FLOW_HOME does not hold the flow's Makefile"
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }

    # fresh work folders
    # The flow runs in its own make, so flags of a calling make stay out.
    foreach name {logs objects reports results} {
        file delete -force [file join $folder $name]
    }
    file mkdir $folder
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain env($name)
    }
    set design [list DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$folder]

    if {[catch {
        run_make $folder [file join $folder flow.log] {*}$design
        run_make $folder [file join $folder report.log] {*}$design run \
            RUN_SCRIPT=[file join $root flow report.tcl] RUN_LOG_NAME_STEM=report

        set reports [file join $folder reports ihp-sg13g2 sequencer base]
        set report [read_text [file join $folder report.log]]
        set tables [slack_tables $report]
        set worst [worst_slacks $tables]
        set drc [drc_count [read_text [file join $reports 6_final_drc.rpt]]]
        set antennas [antenna_count $report]
    } message]} {
        fail $message
    }

    foreach check {setup hold} {
        foreach corner {slow fast} {
            puts [format "%s_slack_%s_ns = %.4f" $check $corner [dict get $tables [list $check $corner]]]
        }
    }
    puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
    puts "drc_violations = $drc"
    puts "antenna_violations = $antennas"
    puts "violations = [expr {$drc + $antennas}]"

    if {$strict && ([dict get $worst setup] < 0 || [dict get $worst hold] < 0 || $drc + $antennas > 0)} {
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    flow::main $::argv
}
