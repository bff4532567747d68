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

if {[catch {
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "no run folder: set SIGNOFF_DIR or name the folder"
    }
    set delays [release_delays [rawfile::read [file join $folder skew.raw]] $codes]
    set steps [measure::steps $delays]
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
