set here [file dirname [file normalize [info script]]]
foreach library {rawfile measure held} {
    source [file join $here $library.tcl]
}

# Held output against skew, one point a window, the first window of each run
# being the auto-zero one.
proc held_against_skew {raw vddd} {
    set times [rawfile::vector $raw time]
    set gates [measure::crossings $times [rawfile::vector $raw v(rst_g)] [expr {$vddd / 2}] fall]
    set lasers [measure::crossings $times [rawfile::vector $raw v(laser_drive)] 0.5 fall]
    set samples [held::samples $raw v(seq_hold) v(adc) [expr {$vddd / 2}]]
    set count [llength $samples]
    if {[llength $gates] != $count || [llength $lasers] != $count || $count < 3} {
        error "windows disagree: $count held samples, [llength $gates] RST_G falls, [llength $lasers] laser falls"
    }
    set points {}
    foreach gate [lrange $gates 1 end] laser [lrange $lasers 1 end] sample [lrange $samples 1 end] {
        lassign $sample instant value
        if {$instant < $gate} {
            error "hold at $instant comes before its gate release at $gate"
        }
        lappend points [list [expr {$gate - $laser}] $value]
    }
    return $points
}

# Decay constant of the final approach of the held output: the last run of
# d(held)/d(skew) that keeps one sign, from its largest value down to 2 % of
# it, where slopes under 2 % of the largest count as flat. Skews where the gate opens under the laser, and any overshoot of the
# edge, come before that run and are left out.
proc edge_tau {points} {
    set points [lsort -real -index 0 $points]
    set skews {}
    set slopes {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set step [expr {[lindex $b 0] - [lindex $a 0]}]
        if {$step < 10e-12} {
            continue
        }
        lappend skews [expr {([lindex $a 0] + [lindex $b 0]) / 2}]
        lappend slopes [expr {([lindex $b 1] - [lindex $a 1]) / $step}]
    }
    if {[llength $slopes] < 2} {
        error "too few distinct skews"
    }

    # slopes under 2 % of the largest are flat and take no sign
    set floor 0.0
    foreach slope $slopes {
        set floor [expr {max($floor, 0.02 * abs($slope))}]
    }
    set last [expr {[llength $slopes] - 1}]
    while {$last > 0 && abs([lindex $slopes $last]) < $floor} {
        incr last -1
    }
    set sign [expr {[lindex $slopes $last] >= 0 ? 1 : -1}]
    set first $last
    while {$first > 0 && ([lindex $slopes [expr {$first - 1}]] * $sign > 0
            || abs([lindex $slopes [expr {$first - 1}]]) < $floor)} {
        incr first -1
    }
    set peak $first
    for {set index $first} {$index < [llength $slopes]} {incr index} {
        if {abs([lindex $slopes $index]) > abs([lindex $slopes $peak])} {
            set peak $index
        }
    }
    set peakSlope [lindex $slopes $peak]
    if {$peakSlope == 0} {
        error "the held output does not move with skew"
    }

    set tailSkews {}
    set tailSlopes {}
    foreach skew [lrange $skews $peak end] slope [lrange $slopes $peak end] {
        if {$slope / $peakSlope < 0.02} {
            break
        }
        lappend tailSkews $skew
        lappend tailSlopes [expr {abs($slope)}]
    }
    if {[llength $tailSkews] < 4} {
        error "only [llength $tailSkews] points on the tail, needs 4 or more"
    }
    return [list [measure::exp_tau $tailSkews $tailSlopes] [llength $tailSkews] \
        [lindex $tailSkews 0] [lindex $tailSkews end]]
}

if {[catch {
    set folder [held::run_folder $argv]
    if {![info exists env(SIGNOFF_VDDD)]} {
        error "SIGNOFF_VDDD is not set"
    }
    set files [lsort [glob -nocomplain -directory $folder gate_edge_c*.raw]]
    if {[llength $files] == 0} {
        error "no gate_edge_c*.raw in $folder"
    }
    set points {}
    foreach path $files {
        lappend points {*}[held_against_skew [rawfile::read $path] $env(SIGNOFF_VDDD)]
    }
    lassign [edge_tau $points] tau count first last
} message]} {
    puts stderr "gate_edge_post: $message"
    exit 1
}

held::figure tail_points $count %d
held::figure tail_from_ps [expr {$first * 1e12}]
held::figure tail_to_ps [expr {$last * 1e12}]
held::figure tau_ps [expr {$tau * 1e12}]
