set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here measure.tcl]

set codes 32

# Release delay of each code, from the fall of IN to the fall of RST_G at half VDDD.
# The deck applies one RST pulse per code, code 0 first.
proc release_delays {raw codes} {
    set times [rawfile::vector $raw time]
    set input [rawfile::vector $raw v(in)]
    set output [rawfile::vector $raw v(rst_g)]
    set top [tcl::mathfunc::max {*}$input]
    set bottom [tcl::mathfunc::min {*}$input]
    if {$top - $bottom < 0.5} {
        error "IN swings only [format %.3f [expr {$top - $bottom}]] V"
    }
    set half [expr {($top + $bottom) / 2}]
    set starts [measure::crossings $times $input $half fall]
    set ends [measure::crossings $times $output $half fall]
    if {[llength $starts] != $codes} {
        error "IN falls [llength $starts] times, expected one fall for each of $codes codes"
    }
    if {[llength $ends] != $codes} {
        error "RST_G falls [llength $ends] times, expected $codes"
    }
    return [measure::pair_delays $starts $ends]
}

# Breakdown of one stage's step from its own nodes: the starved part is the time
# that B would take at its measured slope from its peak to half VDDL, where the
# restoring inverter trips, and the rest of the stage delay is the unstarved
# part (switch turn-on and the restoring inverter). Averaged over every release.
proc stage_breakdown {raw} {
    set times [rawfile::vector $raw time]
    set input [rawfile::vector $raw {v("xline.x[16]")}]
    set node [rawfile::vector $raw {v("xline.b[16]")}]
    set output [rawfile::vector $raw {v("xline.x[17]")}]
    set rail [rawfile::vector $raw v(vddl_line)]
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $rail 0 end-1] v1 [lrange $rail 1 end] {
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2}]
    }
    set supply [expr {$area / ([lindex $times end] - [lindex $times 0])}]
    if {$supply < 0.5} {
        error "VDDL stays below 0.5 V"
    }
    set half [expr {$supply / 2}]
    set starts [measure::crossings $times $input $half rise]
    set ends [measure::crossings $times $output $half rise]
    set early [measure::crossings $times $input [expr {0.1 * $supply}] rise]
    set upper [measure::crossings $times $node [expr {0.8 * $supply}] fall]
    set lower [measure::crossings $times $node [expr {0.6 * $supply}] fall]
    set delays [measure::pair_delays $starts $ends]
    foreach name {early upper lower} {
        if {[llength [set $name]] != [llength $starts]} {
            error "stage 16: [llength $starts] input rises but [llength [set $name]] matching edges of B or its input"
        }
    }
    set delaySum 0.0
    set starvedSum 0.0
    foreach delay $delays from $early high $upper low $lower start $starts end $ends {
        if {$high < $from || $low < $high || $low > $end} {
            error "stage 16: B falls out of order with its input at $start"
        }
        set peak 0.0
        foreach time $times value $node {
            if {$time >= $from && $time <= $high && $value > $peak} {
                set peak $value
            }
        }
        set slope [expr {0.2 * $supply / ($low - $high)}]
        set starvedSum [expr {$starvedSum + ($peak - $half) / $slope}]
        set delaySum [expr {$delaySum + $delay}]
    }
    set count [llength $delays]
    return [list [expr {$delaySum / $count}] [expr {$starvedSum / $count}] \
        [expr {1 - $starvedSum / $delaySum}]]
}

if {[catch {
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "no run folder: set SIGNOFF_DIR or name the folder"
    }
    set raw [rawfile::read [file join $folder skew.raw]]
    set delays [release_delays $raw $codes]
    set steps [measure::steps $delays]
    lassign [stage_breakdown $raw] stageDelay starved share
} message]} {
    puts stderr "skew_post: $message"
    exit 1
}

# A zero or negative step is a non-monotonic code and shows as such in step_min_ps.
foreach delay $delays code [lsearch -all $delays *] {
    puts [format "code %2d delay %.1f ps" $code [expr {$delay * 1e12}]]
}
puts [format "step_min_ps = %.2f" [expr {[tcl::mathfunc::min {*}$steps] * 1e12}]]
puts [format "step_max_ps = %.2f" [expr {[tcl::mathfunc::max {*}$steps] * 1e12}]]
set range [expr {[lindex $delays end] - [lindex $delays 0]}]
puts [format "range_ps = %.1f" [expr {$range * 1e12}]]

# mean step, for the spread over corners
puts [format "step_mean_ps = %.2f" [expr {$range / ($codes - 1) * 1e12}]]
puts [format "stage_delay_ps = %.2f" [expr {$stageDelay * 1e12}]]
puts [format "stage_starved_ps = %.2f" [expr {$starved * 1e12}]]
puts [format "unstarved_share = %.3f" $share]
