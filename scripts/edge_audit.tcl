namespace eval edge_audit {
    variable period 2e-9
    variable firstRise 1e-9
    variable outputs {laser rst az gate iso hold}
    variable warning "XSPICE time is behind vtime"
    variable rtl [file join [file dirname [file dirname [file normalize [info script]]]] rtl sequencer.sv]
}

# Vectors that a co-simulated run must write for the audit.
proc edge_audit::vectors {} {
    return [list v(seq_laser_a) v(seq_rst_a) v(seq_az_a) v(seq_gate_a) v(seq_iso_a) v(seq_hold_a) \
        v(seq_ready_a) v(seq_park_n) v(seq_coarse_code)]
}

proc edge_audit::read_text {path} {
    if {![file readable $path]} {
        error "edge audit: cannot read $path"
    }
    set channel [open $path]
    set content [read $channel]
    close $channel
    return $content
}

# Sized literal of the RTL (9'd490, 1'b1, 6'b010010) as a number.
proc edge_audit::literal {text} {
    if {![regexp {^\d*'([bdh])([0-9a-fA-F_]+)$} $text -> base digits]} {
        error "edge audit: cannot read the literal '$text'"
    }
    set digits [string map {_ {}} $digits]
    switch $base {
        b { return [expr "0b$digits"] }
        h { return [expr "0x$digits"] }
        default { return [scan $digits %d] }
    }
}

# The sequencer's schedule from its RTL: the levels function in both forms,
# the parked levels and the lengths of the wake count and the window.
proc edge_audit::schedule {path} {
    variable outputs
    set text [read_text $path]

    set constants [dict create]
    foreach {- name value} [regexp -all -inline {localparam\s+logic\s*\[[^\]]*\]\s*(\w+)\s*=\s*([0-9]*'[bdh][0-9a-fA-F_]+)\s*;} $text] {
        dict set constants $name [literal $value]
    }
    foreach name {PARKED WINDOW_LAST WAKE_LAST} {
        if {![dict exists $constants $name]} {
            error "edge audit: $path has no localparam $name"
        }
    }

    if {![regexp {assign\s+level\s*=\s*\{([^\}]*)\}} $text -> order]} {
        error "edge audit: $path has no 'assign level = {...}' giving the order of the outputs"
    }
    set order [lmap name [split $order ,] {string tolower [string trim $name]}]
    if {$order ne $outputs} {
        error "edge audit: $path orders its levels as '$order', expected '$outputs'"
    }

    if {![regexp {function\s+automatic\s+logic\s*\[5:0\]\s*levels\s*\(([^;]*)\);((?:[^e]|e(?!ndfunction))*)endfunction} $text -> arguments body]} {
        error "edge audit: $path has no levels function"
    }
    if {![regexp {^\s*if\s*\(\s*!\s*window\s*\)\s*return\s*\{([^\}]*)\}\s*;\s*return\s*\{([^\}]*)\}\s*;\s*$} $body -> wake window]} {
        error "edge audit: the levels function of $path is not in the form 'if (!window) return {...}; return {...};'"
    }

    set result [dict create parked [dict get $constants PARKED] \
        wake_length [expr {4 * ([dict get $constants WAKE_LAST] + 1)}] \
        window_length [expr {4 * ([dict get $constants WINDOW_LAST] + 1)}]]
    foreach kind {wake window} concatenation [list $wake $window] {
        set terms [split_terms $concatenation]
        if {[llength $terms] != [llength $outputs]} {
            error "edge audit: the $kind levels of $path have [llength $terms] terms, expected [llength $outputs]"
        }
        set expressions [lmap term $terms {translate $term $constants}]
        foreach expression $expressions {
            set n 0
            set c 0
            if {[catch {expr $expression} value] || $value ni {0 1}} {
                error "edge audit: cannot evaluate the $kind level '$expression'"
            }
        }
        dict set result $kind $expressions
    }
    return $result
}

# Terms of a concatenation, split at its top-level commas.
proc edge_audit::split_terms {text} {
    set terms {}
    set depth 0
    set term ""
    foreach character [split $text ""] {
        if {$character in {( \{}} {
            incr depth
        } elseif {$character in {) \}}} {
            incr depth -1
        }
        if {$character eq "," && $depth == 0} {
            lappend terms [string trim $term]
            set term ""
        } else {
            append term $character
        }
    }
    lappend terms [string trim $term]
    return $terms
}

# One level of the RTL as a Tcl expression in n (cycle) and c (COARSE).
proc edge_audit::translate {term constants} {
    set result ""
    foreach token [regexp -all -inline {[0-9]*'[bdh][0-9a-fA-F_]+|[A-Za-z_]\w*|\d+|\|\||&&|[<>=!]=|[<>()+\-!]|\S} $term] {
        if {[regexp {'} $token]} {
            append result [literal $token]
        } elseif {$token eq "n"} {
            append result {$n}
        } elseif {$token eq "c"} {
            append result {$c}
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $constants $token]} {
                error "edge audit: the levels function names '$token', which is no localparam"
            }
            append result [dict get $constants $token]
        } elseif {[regexp {^(\d+|\|\||&&|[<>=!]=|[<>()+\-!])$} $token]} {
            append result $token
        } else {
            error "edge audit: cannot translate '$token' in the level '$term'"
        }
        append result " "
    }
    return [string trim $result]
}

# Output levels {laser rst az gate iso hold} at cycle N of a wake count or a
# window at COARSE C.
proc edge_audit::levels {schedule kind n c} {
    return [lmap expression [dict get $schedule $kind] {expr $expression}]
}

# Warnings of d_cosim in an ngspice log.
proc edge_audit::warnings {log} {
    variable warning
    return [regexp -all -- $warning $log]
}

# Cycle of the clock rise at or before T, and the time since it.
proc edge_audit::cycle_of {t} {
    variable period
    variable firstRise
    set cycle [expr {int(floor(($t - $firstRise) / $period))}]
    return [list $cycle [expr {$t - $firstRise - $cycle * $period}]]
}

proc edge_audit::rise_time {cycle} {
    variable period
    variable firstRise
    return [expr {$firstRise + $cycle * $period}]
}

# Where CYCLE lies after the wake count that began at cycle RUN.
proc edge_audit::place {cycle run wakeLength windowLength} {
    set count [expr {$cycle - $run}]
    if {$count < $wakeLength} {
        return "wake cycle $count"
    }
    set count [expr {$count - $wakeLength}]
    return "window [expr {$count / $windowLength + 1}] cycle [expr {$count % $windowLength}]"
}

proc edge_audit::nanoseconds {t} {
    return [format %.3f [expr {$t * 1e9}]]
}

# Audits one co-simulated run's record against the RTL's schedule. LEVEL is
# the logic threshold in volts. Returns a dict: problems (a list of
# sentences, empty for a clean run), windows (whole windows audited) and
# edges (edges compared).
proc edge_audit::check {raw schedule level} {
    variable period
    variable outputs

    set times [rawfile::vector $raw time]
    set stop [lindex $times end]
    set edges [dict create]
    foreach name [concat $outputs ready] {
        set values [rawfile::vector $raw v(seq_${name}_a)]
        set list {}
        foreach direction {rise fall} {
            foreach t [measure::crossings $times $values $level $direction] {
                lappend list [list $t $direction]
            }
        }
        dict set edges $name [lsort -real -index 0 $list]
    }
    set park [rawfile::vector $raw v(seq_park_n)]
    set releases [measure::crossings $times $park $level rise]
    set parks [measure::crossings $times $park $level fall]
    set coarse [rawfile::vector $raw v(seq_coarse_code)]

    if {[llength $releases] == 0} {
        error "edge audit: PARK_N is never released in the record"
    }

    set problems {}
    set windowCount 0
    set edgeCount 0
    set wakeLength [dict get $schedule wake_length]
    set windowLength [dict get $schedule window_length]
    foreach release $releases {
        # span: from the release to the next park or the record's end
        set end $stop
        foreach instant $parks {
            if {$instant > $release} {
                set end $instant
                break
            }
        }
        set lastCycle [lindex [cycle_of [expr {$end - $period / 2}]] 0]
        set releaseCycle [expr {int(ceil(($release - [rise_time 0]) / $period))}]

        # synchronised release, from the first LASER rise after the release
        set laserRise ""
        foreach edge [dict get $edges laser] {
            lassign $edge t direction
            if {$t > $release && $t < $end && $direction eq "rise"} {
                set laserRise [lindex [cycle_of $t] 0]
                break
            }
        }
        if {$laserRise eq ""} {
            lappend problems "no LASER rise follows the release at [nanoseconds $release] ns"
            continue
        }
        set run [expr {$laserRise - $wakeLength}]
        set latency [expr {$run - $releaseCycle}]
        if {$latency < 1 || $latency > 2} {
            lappend problems "the wake count after the release at [nanoseconds $release] ns\
                ends [expr {$laserRise - $releaseCycle}] cycles after it, expected\
                [expr {$wakeLength + 1}] or [expr {$wakeLength + 2}]"
        }

        # window lengths
        set starts {}
        foreach edge [dict get $edges laser] {
            lassign $edge t direction
            if {$direction eq "rise" && $t > $release && $t < $end} {
                lappend starts [lindex [cycle_of $t] 0]
            }
        }
        foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
            if {$next - $start != $windowLength} {
                lappend problems "the window from LASER's rise at [nanoseconds [rise_time $start]] ns\
                    is [expr {$next - $start}] cycles long, expected $windowLength"
            }
        }

        # expected edges, cycle by cycle
        set expected [dict create]
        foreach name [concat $outputs ready] {
            dict set expected $name {}
        }
        set previous [lmap bit {5 4 3 2 1 0} {expr {([dict get $schedule parked] >> $bit) & 1}}]
        set windowCoarse 0
        for {set cycle $run} {$cycle <= $lastCycle} {incr cycle} {
            set count [expr {$cycle - $run}]
            if {$count < $wakeLength} {
                set present [levels $schedule wake $count 0]
                set where "wake cycle $count"
            } else {
                set window [expr {($count - $wakeLength) / $windowLength}]
                set n [expr {($count - $wakeLength) % $windowLength}]
                if {$n == 0} {
                    set code [measure::at $times $coarse [rise_time $cycle]]
                    set windowCoarse [expr {int(round($code))}]
                    if {abs($code - $windowCoarse) > 0.1 || $windowCoarse < 0 || $windowCoarse > 127} {
                        error "edge audit: COARSE reads $code at [nanoseconds [rise_time $cycle]] ns"
                    }
                    if {$cycle + $windowLength <= $lastCycle} {
                        incr windowCount
                    }
                }
                set present [levels $schedule window $n $windowCoarse]
                set where "window [expr {$window + 1}] (COARSE $windowCoarse) cycle $n"
            }
            foreach name $outputs before $previous after $present {
                if {$before != $after} {
                    dict lappend expected $name [list $cycle [expr {$after ? "rise" : "fall"}] $where]
                }
            }
            if {$count == $wakeLength} {
                dict lappend expected ready [list $cycle rise "window 1 (COARSE $windowCoarse) cycle 0"]
            }
            set previous $present
        }

        # edges found in the span
        foreach name [concat $outputs ready] {
            set found {}
            foreach edge [dict get $edges $name] {
                lassign $edge t direction
                if {$t <= $release || $t >= $end} {
                    continue
                }
                lassign [cycle_of $t] cycle phase
                if {$cycle > $lastCycle} {
                    continue
                }
                if {$phase >= $period / 2} {
                    lappend problems "[string toupper $name] $direction at [nanoseconds $t] ns lies\
                        [format %.0f [expr {$phase * 1e12}]] ps after a clock rise, not within half a cycle"
                }
                lappend found [list $cycle $direction $t]
            }
            set due [dict get $expected $name]
            incr edgeCount [llength $due]
            foreach edge $due {
                lassign $edge cycle direction where
                set index [lsearch -exact -index 0 $found $cycle]
                if {$index >= 0 && [lindex $found $index 1] eq $direction} {
                    set found [lreplace $found $index $index]
                    continue
                }
                set near ""
                foreach other $found {
                    if {[lindex $other 1] eq $direction && abs([lindex $other 0] - $cycle) <= 8} {
                        set near ", found [expr {[lindex $other 0] - $cycle}] cycles off at\
                            [nanoseconds [lindex $other 2]] ns"
                    }
                }
                lappend problems "[string toupper $name] $direction due at $where\
                    ([nanoseconds [rise_time $cycle]] ns) is missing$near"
            }
            foreach edge $found {
                lassign $edge cycle direction t
                lappend problems "[string toupper $name] $direction at [nanoseconds $t] ns\
                    ([place $cycle $run $wakeLength $windowLength]) is not due"
            }
        }
    }

    if {$windowCount == 0 && [llength $problems] == 0} {
        error "edge audit: the record holds no whole window"
    }
    return [dict create problems $problems windows $windowCount edges $edgeCount]
}

# Audit of one run: the record RAWPATH and the ngspice log LOGPATH. Returns
# the lines to print (the d_cosim warning count and the windows audited) and
# raises an error listing every problem of a void run.
proc edge_audit::run {rawPath logPath rtlPath level} {
    set count [warnings [read_text $logPath]]
    set result [check [rawfile::read $rawPath] [schedule $rtlPath] $level]
    set lines [list "cosim_warnings = $count" "cosim_windows = [dict get $result windows]"]
    set problems [dict get $result problems]
    if {[llength $problems] > 0} {
        set shown [lrange $problems 0 19]
        if {[llength $problems] > 20} {
            lappend shown "and [expr {[llength $problems] - 20}] more"
        }
        error "the sequencer's edges in [file tail $rawPath] did not land on their cycles\
            ($count d_cosim warnings in [file tail $logPath]), so the run is void:\n  [join $shown "\n  "]"
    }
    return $lines
}

# Audit of a bench's run in its run folder, at the threshold VDDD / 2 of the
# run's corner.
proc edge_audit::bench_run {rawPath logPath} {
    if {![info exists ::env(SIGNOFF_VDDD)] || ![string is double -strict $::env(SIGNOFF_VDDD)]} {
        error "edge audit: SIGNOFF_VDDD is not set"
    }
    variable rtl
    return [run $rawPath $logPath $rtl [expr {$::env(SIGNOFF_VDDD) / 2.0}]]
}
