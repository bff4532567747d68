namespace eval auditcase {
    variable period 2e-9
    variable firstRise 1e-9
    variable latency 20e-12
    variable ramp 50e-12
    variable vddd 1.2
}

# Output edges of the sequencer as the RTL gives them, written out by hand:
# {name cycle direction}. The wake count starts at cycle RUN, and each window
# takes its COARSE from COARSES.
proc auditcase::schedule {run coarses} {
    set events [list [list az [expr {$run + 100}] rise] [list iso [expr {$run + 390}] fall]]
    set start [expr {$run + 400}]
    lappend events [list ready $start rise]
    foreach c $coarses {
        lappend events [list laser $start rise] \
            [list az [expr {$start + 144}] fall] \
            [list laser [expr {$start + 150}] fall] \
            [list gate [expr {$start + $c + 147}] rise] \
            [list rst [expr {$start + $c + 148}] fall] \
            [list hold [expr {$start + $c + 200}] rise] \
            [list rst [expr {$start + $c + 248}] rise] \
            [list gate [expr {$start + $c + 248}] fall] \
            [list hold [expr {$start + $c + 300}] fall] \
            [list az [expr {$start + $c + 301}] rise] \
            [list iso [expr {$start + $c + 303}] rise] \
            [list iso [expr {$start + 490}] fall]
        incr start 500
    }
    lappend events [list laser $start rise]
    return $events
}

# Moves every edge at or after cycle FROM by SHIFT cycles.
proc auditcase::shift_from {events from shift} {
    return [lmap event $events {
        lassign $event name cycle direction
        if {$cycle >= $from} {
            incr cycle $shift
        }
        list $name $cycle $direction
    }]
}

# Moves one edge by SHIFT cycles.
proc auditcase::shift_one {events name direction cycle shift} {
    return [lmap event $events {
        if {$event eq [list $name $cycle $direction]} {
            lset event 1 [expr {$cycle + $shift}]
        }
        set event
    }]
}

# Piecewise-linear waveform of an output from its edges, parked level first.
proc auditcase::corners {events name initial} {
    variable period
    variable firstRise
    variable latency
    variable ramp
    variable vddd
    set level [expr {$initial * $vddd}]
    set corners [list [list 0.0 $level]]
    foreach event [lsort -integer -index 1 $events] {
        lassign $event signal cycle direction
        if {$signal ne $name} {
            continue
        }
        set t [expr {$firstRise + $cycle * $period + $latency}]
        lappend corners [list $t $level]
        set level [expr {$direction eq "rise" ? $vddd : 0.0}]
        lappend corners [list [expr {$t + $ramp}] $level]
    }
    return $corners
}

proc auditcase::value_at {corners t} {
    set previous [lindex $corners 0]
    foreach corner $corners {
        lassign $corner t1 v1
        if {$t1 >= $t} {
            lassign $previous t0 v0
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $corner
    }
    return [lindex $corners end 1]
}

# Record of a run: a dict as rawfile::read returns it. PARK is a list of
# {time volts} corners for PARK_N, CODES one of {time code} corners for
# COARSE. SKIP names a vector to leave out.
proc auditcase::record {events park codes stop {skip ""}} {
    set names {laser rst az gate iso hold ready}
    set initial {0 1 0 0 1 0 0}
    set waves [dict create]
    set times [list 0.0 $stop]
    foreach name $names level $initial {
        dict set waves v(seq_${name}_a) [corners $events $name $level]
    }
    dict set waves v(seq_park_n) $park
    dict set waves v(seq_coarse_code) $codes
    dict for {vector corners} $waves {
        foreach corner $corners {
            lappend times [lindex $corner 0]
        }
    }
    set times [lsort -real -unique [lmap t $times {expr {$t <= $stop ? $t : $stop}}]]
    set data [dict create time $times]
    set vectorNames [list time]
    dict for {vector corners} $waves {
        if {$vector eq $skip} {
            continue
        }
        lappend vectorNames $vector
        dict set data $vector [lmap t $times {value_at $corners $t}]
    }
    return [dict create plotname "Transient Analysis" flags real names $vectorNames data $data]
}

# A run released at 100 ns, three windows at COARSE 8, 8 and 16.
proc auditcase::standard_park {} {
    return {{0.0 0.0} {100.0e-9 0.0} {100.05e-9 1.2}}
}

proc auditcase::standard_codes {} {
    return {{0.0 8} {2.5232e-6 8} {2.5242e-6 16}}
}

proc auditcase::standard_stop {} {
    return 3.5e-6
}

proc auditcase::clean_events {} {
    return [schedule 51 {8 8 16}]
}

proc auditcase::clean {} {
    return [record [clean_events] [standard_park] [standard_codes] [standard_stop]]
}

# A first wake count and window parked at 1.5 us, cycle 749 of the clock.
proc auditcase::parked_first {} {
    set kept {}
    foreach event [auditcase::schedule 51 {8}] {
        if {[lindex $event 1] <= 749} {
            lappend kept $event
        }
    }
    return [concat $kept {{iso 750 rise} {hold 750 fall} {ready 750 fall}}]
}
