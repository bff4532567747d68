# Synthetic bench records for the post scripts: piecewise-constant waveforms
# sampled on a coarse grid, with edges of 50 ps.

namespace eval postcase {}

# Appends a sampled record of named vectors built from edge lists. Each entry of
# EDGES is name -> {initial {time level} ...}.
proc postcase::record {stop step edges} {
    set times {}
    set columns [dict create]
    dict for {name list} $edges {
        dict set columns $name {}
    }
    set breakpoints {}
    dict for {name list} $edges {
        foreach edge [lrange $list 1 end] {
            lappend breakpoints [lindex $edge 0] [expr {[lindex $edge 0] + 50e-12}]
        }
    }
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend breakpoints $t
    }
    set breakpoints [lsort -real -unique $breakpoints]
    foreach t $breakpoints {
        lappend times $t
        dict for {name list} $edges {
            set level [lindex $list 0]
            set previous $level
            foreach edge [lrange $list 1 end] {
                lassign $edge at value
                if {$t >= $at + 50e-12} {
                    set level $value
                    set previous $value
                } elseif {$t > $at} {
                    set level [expr {$previous + ($value - $previous) * ($t - $at) / 50e-12}]
                    break
                } else {
                    break
                }
            }
            dict lappend columns $name $level
        }
    }
    return [list $times $columns]
}

# Gate-edge record: held output rises as 1 - exp(-skew / tau) past the laser
# edge, and with EARLY it also moves before the edge, as when the gate opens
# while the laser is on.
proc postcase::gate_edge {tau skews {early 0}} {
    set window 60e-9
    set edges [dict create v(adc) {0.3} v(seq_hold) {0} v(rst_g) {1.2} v(laser_drive) {0}]
    set index 0
    foreach skew $skews {
        set start [expr {$index * $window}]
        set laserFall [expr {$start + 26e-9}]
        set held [expr {$skew > 0 ? 0.3 + 0.1 * (1 - exp(-$skew / $tau)) : 0.3}]
        # laser still on at release: the held output climbs towards the edge
        if {$early && $skew < 0} {
            set held [expr {0.3 + 0.02e9 * $skew}]
        }
        # a fast overshoot of 60 ps ahead of the final approach
        if {$early == 2 && $skew > 0} {
            set held [expr {0.4 - 0.1 * exp(-$skew / $tau) + 0.15 * exp(-$skew / 60e-12)}]
        }
        dict lappend edges v(laser_drive) [list [expr {$start + 6e-9}] 1] [list $laserFall 0]
        dict lappend edges v(rst_g) [list [expr {$laserFall + $skew}] 0] [list [expr {$start + 48e-9}] 1.2]
        dict lappend edges v(adc) [list [expr {$start + 45e-9}] $held]
        dict lappend edges v(seq_hold) [list [expr {$start + 46e-9}] 1.2] [list [expr {$start + 50e-9}] 0]
        incr index
    }
    return [record [expr {$index * $window}] 1e-9 $edges]
}

# Held samples at given values, one a microsecond, HOLD falling at 0.6 us of each.
proc postcase::held_series {values {releases {}}} {
    set edges [dict create v(adc) {0.3} v(seq_hold) {0} v(released) {0}]
    set index 0
    foreach value $values {
        set start [expr {$index * 1e-6}]
        dict lappend edges v(adc) [list [expr {$start + 0.5e-6}] $value]
        dict lappend edges v(seq_hold) [list [expr {$start + 0.5e-6}] 1.2] [list [expr {$start + 0.6e-6}] 0]
        incr index
    }
    set level 0
    foreach release $releases {
        set level [expr {1.2 - $level}]
        dict lappend edges v(released) [list $release $level]
    }
    return [record [expr {$index * 1e-6}] 20e-9 $edges]
}

# Skew record: one 7 ns slot a code, IN falling 1 ns into it and RST_G
# falling the given delay later, both back up 2 ns after that. Stage 16's
# input rises 0.3 ns after IN falls, its node B peaks at 1.25 V and falls at
# 12.5 mV/ps, and its output rises STAGE later (a list, used in turn). OMIT
# leaves one of the stage's vectors out, and a B of "rise" swaps its edge.
proc postcase::skew {delays {stage {90e-12}} {omit ""} {node fall}} {
    set edges [dict create v(in) {1.2} v(rst_g) {1.2} v(vddl_line) {1.2} \
        {v("xline.x[16]")} {0} {v("xline.b[16]")} {1.2} {v("xline.x[17]")} {0}]
    if {$node eq "rise"} {
        dict set edges {v("xline.b[16]")} {0}
    }
    set index 0
    foreach delay $delays {
        set fall [expr {$index * 7e-9 + 1e-9}]
        set rise [expr {$fall + 300e-12}]
        set back [expr {$fall + 2.3e-9}]
        set stageDelay [lindex $stage [expr {$index % [llength $stage]}]]
        dict lappend edges v(in) [list $fall 0] [list [expr {$fall + 2e-9}] 1.2]
        dict lappend edges v(rst_g) [list [expr {$fall + $delay}] 0] [list [expr {$fall + 2e-9 + $delay}] 1.2]
        dict lappend edges {v("xline.x[16]")} [list $rise 1.2] [list $back 0]
        if {$node eq "rise"} {
            dict lappend edges {v("xline.b[16]")} [list [expr {$rise + 50e-12}] 0.6] \
                [list [expr {$rise + 100e-12}] 1.2] [list $back 0]
        } else {
            dict lappend edges {v("xline.b[16]")} [list $rise 1.25] [list [expr {$rise + 50e-12}] 0.625] \
                [list [expr {$rise + 100e-12}] 0] [list $back 1.2]
        }
        dict lappend edges {v("xline.x[17]")} [list [expr {$rise + $stageDelay}] 1.2] \
            [list [expr {$back + $stageDelay}] 0]
        incr index
    }
    if {$omit ne ""} {
        dict unset edges $omit
    }
    return [record [expr {$index * 7e-9}] 1e-9 $edges]
}

proc postcase::write {path recordData} {
    lassign $recordData times columns
    set names [list time {*}[dict keys $columns]]
    set data [list $times {*}[dict values $columns]]
    rawwriter::write $path $names $data binary
}

# A record of the whole channel with the sequencer's outputs of a clean run
# beside it (released at 20 ns, COARSE 8), for the edge audit of the post
# scripts. The record is stretched to STOP if it is shorter.
proc postcase::with_sequencer {recordData {stop 2.0e-6}} {
    lassign $recordData times columns
    if {[lindex $times end] < $stop} {
        lappend times $stop
        dict for {name values} $columns {
            dict lappend columns $name [lindex $values end]
        }
    }
    set stop [lindex $times end]
    set park {{0.0 0.0} {20.0e-9 0.0} {20.05e-9 1.2}}
    set sequencer [auditcase::record [auditcase::schedule 11 {8 8 8 8}] $park {{0.0 8}} $stop]
    set seqTimes [dict get $sequencer data time]
    set merged [lsort -real -unique [concat $times $seqTimes]]
    set result [dict create]
    dict for {name values} $columns {
        set corners [lmap t $times v $values {list $t $v}]
        dict set result $name [lmap t $merged {auditcase::value_at $corners $t}]
    }
    foreach name [lrange [dict get $sequencer names] 1 end] {
        set corners [lmap t $seqTimes v [dict get $sequencer data $name] {list $t $v}]
        dict set result $name [lmap t $merged {auditcase::value_at $corners $t}]
    }
    return [list $merged $result]
}

proc postcase::run_log {folder} {
    set channel [open [file join $folder run.log] w]
    puts $channel "Circuit: test case\nXSPICE time is behind vtime:\nXSPICE 1e-06\nCosim  1e-06"
    close $channel
}
