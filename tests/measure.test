package require tcltest
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts rawfile.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here cases rawwriter.tcl]
foreach caseFile [glob [file join $here cases *.tcl]] {
    source $caseFile
}
set scratch [makeDirectory measure_scratch]

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# exponential fit

test exp-fit-1.2ns {log-linear fit recovers a 1.2 ns decay within 2 %} -body {
    within [measure::exp_tau $case(exp_times) $case(exp_values)] $case(exp_tau) 0.02
} -result 1

test exp-fit-factor-two {a decay twice as slow is not taken for 1.2 ns} -body {
    set slow {}
    foreach t $case(exp_times) { lappend slow [expr {0.2 * exp(-$t / 2.4e-9)}] }
    within [measure::exp_tau $case(exp_times) $slow] $case(exp_tau) 0.02
} -result 0

test exp-fit-sign {a negated record is refused, not fitted} -body {
    set negative {}
    foreach v $case(exp_values) { lappend negative [expr {-$v}] }
    measure::exp_tau $case(exp_times) $negative
} -returnCodes error -match glob -result {*positive*}

test exp-fit-rising {a rising record is refused} -body {
    measure::exp_tau $case(exp_times) [lreverse $case(exp_values)]
} -returnCodes error -match glob -result {*does not decay*}

test exp-fit-through-raw {the 1.2 ns decay survives a binary raw file} -body {
    set path [file join $scratch exp.raw]
    rawwriter::write $path {time v(int)} [list $case(exp_times) $case(exp_values)] binary
    set raw [rawfile::read $path]
    within [measure::exp_tau [rawfile::vector $raw time] [rawfile::vector $raw v(int)]] 1.2e-9 0.02
} -result 1

test two-point-tau {two samples 4 ns apart on a 1.2 ns decay} -body {
    set early [expr {exp(-2e-9 / 1.2e-9)}]
    set late [expr {exp(-6e-9 / 1.2e-9)}]
    within [measure::two_point_tau $early $late 4e-9] 1.2e-9 0.001
} -result 1

test two-point-tau-swapped {samples given in the wrong order are refused} -body {
    measure::two_point_tau [expr {exp(-5.0)}] [expr {exp(-1.666)}] 4e-9
} -returnCodes error -match glob -result {*not smaller*}

# edges

test edges-delay {each output edge lags its input by 0.5 ns} -body {
    set starts [measure::crossings $case(edge_times) $case(edge_in) 0.6 rise]
    set ends [measure::crossings $case(edge_times) $case(edge_out) 0.6 rise]
    set result {}
    foreach delay [measure::pair_delays $starts $ends] {
        lappend result [format %.3f [expr {$delay * 1e9}]]
    }
    set result
} -result {0.500 0.500 0.500}

test edges-reversed {an output edge ahead of its input is an error} -body {
    measure::pair_delays $case(reversed_starts) $case(reversed_ends)
} -returnCodes error -match glob -result {*comes before its start*}

test edges-wrong-direction {a falling output where a rise is expected is caught} -body {
    set starts [measure::crossings $case(edge_times) $case(edge_in) 0.6 rise]
    set ends [measure::crossings $case(edge_times) $case(wrong_edge_out) 0.6 rise]
    measure::pair_delays $starts $ends
} -returnCodes error -match regexp -result {before its start|start edges but}

test edges-missing {a missing output edge is an error} -body {
    measure::pair_delays {1e-9 11e-9 21e-9} {1.5e-9 11.5e-9}
} -returnCodes error -match glob -result {*3 start edges but 2 end edges*}

test edges-interpolated {a crossing lands between samples} -body {
    format %.4f [expr {1e9 * [lindex [measure::crossings {0 1e-9} {0 1.2} 0.3 rise] 0]}]
} -result 0.2500

# worst of corners

test worst-max-ab {the larger value is the worst against a max} -body {
    measure::worst max $case(corners_ab)
} -result 112.0

test worst-max-ba {the same in the other order} -body {
    measure::worst max $case(corners_ba)
} -result 112.0

test worst-min-ab {the smaller value is the worst against a min} -body {
    measure::worst min $case(corners_ab)
} -result 87.5

test worst-min-ba {the same in the other order} -body {
    measure::worst min $case(corners_ba)
} -result 87.5

test worst-garbled {a non-number among corner values is an error} -body {
    measure::worst max {87.5 nan-ish}
} -returnCodes error -match glob -result {*not a number*}

# raw files

test raw-ascii-binary {ASCII and binary copies read the same} -body {
    set a [file join $scratch a.raw]
    set b [file join $scratch b.raw]
    rawwriter::write $a {time v(x)} [list {0 1e-9 2e-9} {0.1 0.2 0.3}] ascii
    rawwriter::write $b {time v(x)} [list {0 1e-9 2e-9} {0.1 0.2 0.3}] binary
    expr {[rawfile::vector [rawfile::read $a] v(x)] == [rawfile::vector [rawfile::read $b] v(x)]}
} -result 1

test raw-truncated-binary {a binary file cut short fails} -body {
    set path [file join $scratch cut.raw]
    rawwriter::write $path {time v(int)} [list $case(exp_times) $case(exp_values)] binary
    set size [file size $path]
    set channel [open $path r+]
    chan truncate $channel [expr {$size - 100}]
    close $channel
    rawfile::read $path
} -returnCodes error -match glob -result {*truncated*}

foreach {name pattern} {
    garbled_header {*no usable variable or point count*}
    garbled_missing {*no 'Plotname' line*}
    garbled_text {*non-numeric value 'volts'*}
    garbled_short {*truncated or out of step*}
    garbled_noise {*unreadable header line*}
} {
    test raw-$name "a garbled raw file ($name) fails with a message" -body {
        set path [file join $scratch $name.raw]
        set channel [open $path wb]
        puts -nonewline $channel $case($name)
        close $channel
        rawfile::read $path
    } -returnCodes error -match glob -result $pattern
}

test raw-missing-file {a missing file fails} -body {
    rawfile::read [file join $scratch nothing.raw]
} -returnCodes error -match glob -result {*cannot read*}

test raw-missing-vector {asking for an absent vector fails} -body {
    set path [file join $scratch a.raw]
    rawfile::vector [rawfile::read $path] v(nothing)
} -returnCodes error -match glob -result {*no vector 'v(nothing)'*}

removeDirectory measure_scratch
