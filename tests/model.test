package require tcltest
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
foreach library {rawfile measure held model_lib model_run} {
    source [file join $scripts $library.tcl]
}
source [file join $here cases rawwriter.tcl]
source [file join $here cases model_cases.tcl]
set scratch [makeDirectory model_scratch]

set skews {}
for {set i 0} {$i < 10} {incr i} { lappend skews [expr {150e-12 + $i * 100e-12}] }

# lifetime fit

test lifetime-15ns {a 15 ns decay over a dark level comes back within 0.5 %} -body {
    set sweep {}
    for {set i 0} {$i < 12} {incr i} { lappend sweep [expr {$i * 4e-9}] }
    set values [modelcase::decay 15e-9 0.25 0.3012 $sweep]
    set tau [model::lifetime $sweep $values 0.3012 0 1e-4]
    expr {abs($tau - 15e-9) < 0.075e-9}
} -result 1

test lifetime-factor-two {a 30 ns decay is not read as 15 ns} -body {
    set sweep {}
    for {set i 0} {$i < 12} {incr i} { lappend sweep [expr {$i * 4e-9}] }
    set values [modelcase::decay 30e-9 0.25 0.3012 $sweep]
    set tau [model::lifetime $sweep $values 0.3012 0 1e-4]
    expr {abs($tau - 30e-9) < 0.15e-9}
} -result 1

test lifetime-dark-matters {leaving the dark level in bends the fit away from 15 ns} -body {
    set sweep {}
    for {set i 0} {$i < 12} {incr i} { lappend sweep [expr {$i * 4e-9}] }
    set values [modelcase::decay 15e-9 0.25 0.3012 $sweep]
    set tau [model::lifetime $sweep $values 0 0 1e-4]
    expr {$tau > 20e-9}
} -result 1

test lifetime-rising {a rising sweep is refused} -body {
    model::lifetime {0 4e-9 8e-9 12e-9} {0.31 0.32 0.33 0.34} 0.3 0 1e-4
} -returnCodes error -match glob -result {*does not decay*}

test lifetime-garbled {a value that is not a number fails} -body {
    model::lifetime {0 4e-9 8e-9} {0.5 volts 0.35} 0.3 0 1e-4
} -returnCodes error -match glob -result {*not a point*}

test lifetime-missing {too few points above the floor fail} -body {
    model::lifetime {0 4e-9 8e-9 12e-9} {0.5 0.3 0.3 0.3} 0.3 0 1e-4
} -returnCodes error -match glob -result {*only 1 points*}

# edge fit

test edge-fit {a 260 ps pole opened 80 ps after RST_G comes back} -body {
    set points [modelcase::edge_points 260e-12 80e-12 1.69e11 0.2998 $skews]
    lassign [model::edge_fit $points 0.2998 1.69e11] tau open
    expr {abs($tau - 260e-12) < 1e-12 && abs($open - 80e-12) < 1e-12}
} -result 1

test edge-fit-factor-two {a 520 ps pole is not read as 260 ps} -body {
    set points [modelcase::edge_points 520e-12 80e-12 1.69e11 0.2998 $skews]
    lassign [model::edge_fit $points 0.2998 1.69e11] tau open
    expr {abs($tau - 520e-12) < 2e-12 && abs($open - 80e-12) < 2e-12}
} -result 1

test edge-fit-sign {an early opening comes back with its sign} -body {
    set points [modelcase::edge_points 260e-12 -60e-12 1.69e11 0.2998 $skews]
    lassign [model::edge_fit $points 0.2998 1.69e11] tau open
    expr {abs($open + 60e-12) < 1e-12}
} -result 1

test edge-fit-too-few {fewer than four points after the edge fail} -body {
    set points [modelcase::edge_points 260e-12 80e-12 1.69e11 0.2998 {-3e-10 -2e-10 150e-12 250e-12}]
    model::edge_fit $points 0.2998 1.69e11
} -returnCodes error -match glob -result {*needs 4 or more*}

# agreement

test agreement-ab {the larger difference is the worst, in % of 400 mV} -body {
    format %.4f [model::agreement {0.500 0.400} {0.504 0.401}]
} -result 1.0000

test agreement-ba {the same with the larger difference second} -body {
    format %.4f [model::agreement {0.400 0.500} {0.401 0.504}]
} -result 1.0000

test agreement-sign {a model below the transistors counts the same} -body {
    format %.4f [model::agreement {0.496 0.400} {0.500 0.400}]
} -result 1.0000

test agreement-length {series of unequal length fail} -body {
    model::agreement {0.5 0.4} {0.5}
} -returnCodes error -match glob -result {*2 model samples against 1*}

test agreement-garbled {a value that is not a number fails} -body {
    model::agreement {0.5 nan?} {0.5 0.4}
} -returnCodes error -match glob -result {*not a number*}

# timing record

test timing-known {delays, taps and LASER pin path come back from a known record} -body {
    lassign [modelcase::timing_columns 5e-9 90e-12 0.8e-9 86e-12 1.2e-9 1.2] names columns
    set path [file join $scratch timing.raw]
    rawwriter::write $path $names $columns
    set timing [model::timing [rawfile::read $path] 5e-9 1.2]
    expr {abs([dict get $timing seq_output] - 90e-12) < 1e-12
        && abs([dict get $timing insertion] - 0.8e-9) < 1e-12
        && abs([lindex [dict get $timing fine] 31] - 31 * 86e-12) < 1e-12
        && abs([dict get $timing laser_pin] - 150e-12) < 1e-12}
} -result 1

test timing-out-of-order {taps that switch out of order fail} -body {
    set order {}
    for {set tap 0} {$tap < 32} {incr tap} { lappend order $tap }
    set order [lreplace $order 4 5 5 4]
    lassign [modelcase::timing_columns 5e-9 90e-12 0.8e-9 86e-12 1.2e-9 1.2 $order] names columns
    set path [file join $scratch timing_order.raw]
    rawwriter::write $path $names $columns
    model::timing [rawfile::read $path] 5e-9 1.2
} -returnCodes error -match glob -result {*not switch in order*}

test timing-garbled {a garbled record fails} -body {
    source [file join $::here cases garbled.tcl]
    set path [file join $scratch timing_garbled.raw]
    set channel [open $path wb]
    puts -nonewline $channel $case(garbled_text)
    close $channel
    model::timing [rawfile::read $path] 5e-9 1.2
} -returnCodes error -match glob -result {*non-numeric*}

# ADC pedestal

test pedestal-known {a quadratic pedestal comes back term by term} -body {
    set levels {0.3 0.4 0.5 0.6 0.7}
    set samples [lmap level $levels {expr {$level + 2.2e-3 + 5e-3 * ($level - 0.5) + 6e-3 * ($level - 0.5) ** 2}}]
    lassign [model::pedestal_fit $levels $samples] pedestal slope curve
    expr {abs($pedestal - 2.2e-3) < 1e-9 && abs($slope - 5e-3) < 1e-9 && abs($curve - 6e-3) < 1e-9}
} -result 1

test pedestal-sign {a sample below its level gives a negative pedestal and slope} -body {
    set levels {0.7 0.3 0.5 0.4 0.6}
    set samples [lmap level $levels {expr {$level - 1e-3 - 4e-3 * ($level - 0.5)}}]
    lassign [model::pedestal_fit $levels $samples] pedestal slope curve
    expr {abs($pedestal + 1e-3) < 1e-9 && abs($slope + 4e-3) < 1e-9 && abs($curve) < 1e-9}
} -result 1

test pedestal-too-few {three levels are not enough} -body {
    model::pedestal_fit {0.3 0.5 0.7} {0.301 0.502 0.703}
} -returnCodes error -match glob -result {*needs 4 or more*}

test pedestal-garbled {a level that is not a number fails} -body {
    model::pedestal_fit {0.3 0.4 high 0.6} {0.301 0.402 0.503 0.604}
} -returnCodes error -match glob -result {*not a number*}

test adc-record {the ADC run's levels and samples give the pedestal} -body {
    set pedestal {{level} {expr {1.5e-3 + 8e-3 * ($level - 0.5)}}}
    lassign [modelcase::adc_columns {0.3 0.4 0.5 0.6 0.7} $pedestal 1.2] names columns
    set path [file join $scratch adc.raw]
    rawwriter::write $path $names $columns
    lassign [model::adc [rawfile::read $path] 1.2] offset slope curve
    expr {abs($offset - 1.5e-3) < 1e-6 && abs($slope - 8e-3) < 1e-5 && abs($curve) < 1e-4}
} -result 1

test adc-missing {an ADC record without OUT fails} -body {
    set pedestal {{level} {expr {1.5e-3}}}
    lassign [modelcase::adc_columns {0.3 0.4 0.5 0.6 0.7} $pedestal 1.2] names columns
    set path [file join $scratch adc_missing.raw]
    rawwriter::write $path [lreplace $names 2 2 v(other)] $columns
    model::adc [rawfile::read $path] 1.2
} -returnCodes error -match glob -result {*no vector 'v(out)'*}

test levels-before {the level is read before HOLD's fall, not after it} -body {
    set pedestal {{level} {expr {0.01}}}
    lassign [modelcase::adc_columns {0.3 0.6} $pedestal 1.2] names columns
    set path [file join $scratch levels.raw]
    rawwriter::write $path $names $columns
    lmap sample [model::levels_before [rawfile::read $path] v(hold) v(adc) 0.6] {
        format %.4f [lindex $sample 1]
    }
} -result {0.3000 0.6000}

# steady-current lead

test steady-lead-known {a 120 ps lead comes back from two windows} -body {
    set tau 253e-12
    set open 87e-12
    set gain 1.69e11
    set points {}
    foreach skew {-0.6e-9 -1.1e-9 0.3e-9} {
        set charge [expr {1e-3 * (-$skew + $tau - $open + 120e-12)}]
        lappend points [list $skew [expr {0.3 + $gain * $charge}]]
    }
    format %.1f [expr {1e12 * [model::steady_lead $points 0.3 $gain $tau $open]}]
} -result 120.0

test steady-lead-sign {a switch that opens late gives a negative lead} -body {
    set points {}
    foreach skew {-1.1e-9 -0.6e-9} {
        set charge [expr {1e-3 * (-$skew + 253e-12 - 87e-12 - 50e-12)}]
        lappend points [list $skew [expr {0.3 + 1.69e11 * $charge}]]
    }
    format %.1f [expr {1e12 * [model::steady_lead $points 0.3 1.69e11 253e-12 87e-12]}]
} -result -50.0

test steady-lead-spread {two windows that disagree by more than 20 ps fail} -body {
    set points [list [list -0.6e-9 [expr {0.3 + 1.69e11 * 1e-3 * 0.8e-9}]] \
        [list -1.1e-9 [expr {0.3 + 1.69e11 * 1e-3 * 1.4e-9}]]]
    model::steady_lead $points 0.3 1.69e11 253e-12 87e-12
} -returnCodes error -match glob -result {*spreads*}

test steady-lead-too-few {one window with the laser on is not enough} -body {
    model::steady_lead {{-0.6e-9 0.45} {0.3e-9 0.31}} 0.3 1.69e11 253e-12 87e-12
} -returnCodes error -match glob -result {*needs 2*}

test steady-lead-garbled {a point that is not a number fails} -body {
    model::steady_lead {{-0.6e-9 0.45} {-1.1e-9 lots}} 0.3 1.69e11 253e-12 87e-12
} -returnCodes error -match glob -result {*not a point*}

# edge record

test edge-points-dark {the first dark window gives the dark level, later ones are dropped} -body {
    set windows {{0.1e-9 0.34} {0.2e-9 0.33} {0.3e-9 0.32} {3.9e-9 0.300} {-0.2e-9 0.39} {3.9e-9 0.306} {-0.2e-9 0.39}}
    lassign [modelcase::edge_columns $windows 1.2] names columns
    set path [file join $scratch edge.raw]
    rawwriter::write $path $names $columns
    lassign [model::edge_points [rawfile::read $path] 1.2] points dark
    list [format %.3f $dark] [lmap point $points {format "%.2f %.2f" [expr {[lindex $point 0] * 1e9}] [lindex $point 1]}]
} -result {0.300 {{-0.20 0.39} {-0.20 0.39} {0.20 0.33} {0.30 0.32}}}

test edge-points-dark-order {a lower later dark window does not displace the first} -body {
    set windows {{0.1e-9 0.34} {0.2e-9 0.33} {0.3e-9 0.32} {3.9e-9 0.306} {-0.2e-9 0.39} {3.9e-9 0.300} {-0.2e-9 0.39}}
    lassign [modelcase::edge_columns $windows 1.2] names columns
    set path [file join $scratch edge_order.raw]
    rawwriter::write $path $names $columns
    format %.3f [lindex [model::edge_points [rawfile::read $path] 1.2] 1]
} -result 0.306

test edge-points-no-dark {a run without a dark window fails} -body {
    set windows {{0.1e-9 0.34} {0.2e-9 0.33} {0.3e-9 0.32} {0.4e-9 0.31} {-0.2e-9 0.39}}
    lassign [modelcase::edge_columns $windows 1.2] names columns
    set path [file join $scratch edge_nodark.raw]
    rawwriter::write $path $names $columns
    model::edge_points [rawfile::read $path] 1.2
} -returnCodes error -match glob -result {*no window with the light off*}

test edge-points-missing {a record without OUT fails} -body {
    set windows {{0.1e-9 0.34} {0.2e-9 0.33} {0.3e-9 0.32} {3.9e-9 0.30} {-0.2e-9 0.39}}
    lassign [modelcase::edge_columns $windows 1.2] names columns
    set path [file join $scratch edge_missing.raw]
    rawwriter::write $path [lreplace $names 4 4 v(other)] $columns
    model::edge_points [rawfile::read $path] 1.2
} -returnCodes error -match glob -result {*no vector 'v(out)'*}

# switch-off instant

set switchWindows {{0.1e-9 0.34} {-0.25e-9 0.39} {0.3e-9 0.32} {3.9e-9 0.30} {-0.2e-9 0.39} {-0.3e-9 0.40}}

test switch-off-known {the switch's current halves 30 ps ahead of RST_G's mid fall} -body {
    lassign [modelcase::switch_columns $switchWindows {0 -30e-12 0 0 -30e-12 -30e-12} 1.2] names columns
    set path [file join $scratch switch.raw]
    rawwriter::write $path $names $columns
    format %.1f [expr {1e12 * [model::switch_off [rawfile::read $path] 1.2 {i(@n.xfront.xm1.nsg13_lv_nmos[ids])}]}]
} -result -30.0

test switch-off-late {a switch that opens 25 ps after RST_G's mid fall reads positive} -body {
    lassign [modelcase::switch_columns $switchWindows {0 25e-12 0 0 25e-12 25e-12} 1.2] names columns
    set path [file join $scratch switch_late.raw]
    rawwriter::write $path $names $columns
    format %.1f [expr {1e12 * [model::switch_off [rawfile::read $path] 1.2 {i(@n.xfront.xm1.nsg13_lv_nmos[ids])}]}]
} -result 25.0

test switch-off-spread {windows that disagree by 20 ps fail} -body {
    lassign [modelcase::switch_columns $switchWindows {0 -40e-12 0 0 -20e-12 -30e-12} 1.2] names columns
    set path [file join $scratch switch_spread.raw]
    rawwriter::write $path $names $columns
    model::switch_off [rawfile::read $path] 1.2 {i(@n.xfront.xm1.nsg13_lv_nmos[ids])}
} -returnCodes error -match glob -result {*stops conducting from*}

test switch-off-no-light {a run without windows lit through the release fails} -body {
    set windows {{0.1e-9 0.34} {0.2e-9 0.33} {0.3e-9 0.32} {3.9e-9 0.30}}
    lassign [modelcase::switch_columns $windows {0 0 0 0} 1.2] names columns
    set path [file join $scratch switch_dark.raw]
    rawwriter::write $path $names $columns
    model::switch_off [rawfile::read $path] 1.2 {i(@n.xfront.xm1.nsg13_lv_nmos[ids])}
} -returnCodes error -match glob -result {*0 windows with the laser on*}

test switch-off-missing {a record without the switch's current fails} -body {
    lassign [modelcase::edge_columns $switchWindows 1.2] names columns
    set path [file join $scratch switch_missing.raw]
    rawwriter::write $path $names $columns
    model::switch_off [rawfile::read $path] 1.2 {i(@n.xfront.xm1.nsg13_lv_nmos[ids])}
} -returnCodes error -match glob -result {*no vector*}

test channel-switch-off {the sweep's windows lit through the release give their switch-off instants} -body {
    lassign [modelcase::switch_columns $switchWindows {0 -30e-12 0 0 -20e-12 -40e-12} 1.2] names columns
    set names [string map {v(rst_g) v(xdut.rst_g) @n.xfront @n.xdut.xfront} $names]
    set path [file join $scratch channel_switch.raw]
    rawwriter::write $path $names $columns
    lmap {window delay} [model_run::channel_switch_off [rawfile::read $path] 1.2] {
        format "%d %.1f" $window [expr {$delay * 1e12}]
    }
} -result {{2 -30.0} {5 -20.0} {6 -40.0}}

removeDirectory model_scratch
