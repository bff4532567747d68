# Lifetime bench: the model, with read noise, over averaged skew sweeps of a
# 15 ns fluorescence decay, fitted log-linearly after the dark level is taken
# off. Run by signoff as a command bench with its own block runs at the
# corner. With -record PARAMS it runs the long table of make lifetime on the
# parameters that such a run wrote, and writes doc/lifetime.rst.

set here [file dirname [file normalize [info script]]]
foreach library {spicedeck rawfile measure held model_lib model_run} {
    source [file join $here $library.tcl]
}

proc fail {message} {
    puts stderr "lifetime: $message"
    exit 1
}

set lifetime 15e-9
set fluorPeak 80e-6
set sweeps 8
set firstSeed 1001

# Points from skew 2 ns after the laser's fall to four lifetimes, about
# COUNT of them, each the nearest COARSE and FINE.
proc lifetime_points {parameters lifetime count} {
    set lead [model_run::light_skew $parameters]
    set fine {}
    for {set code 0} {$code < 32} {incr code} {
        lappend fine [dict get $parameters fine$code]
    }
    set span [expr {4 * $lifetime}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set target [expr {2e-9 + $index * $span / ($count - 1)}]
        set best {}
        for {set coarse 1} {$coarse < 128} {incr coarse} {
            set base [expr {($coarse - 2) * 2e-9 + $lead}]
            if {$base > $target + 1e-9} {
                break
            }
            set code 0
            foreach delay $fine {
                set distance [expr {abs($base + $delay - $target)}]
                if {$best eq "" || $distance < [lindex $best 2]} {
                    set best [list $coarse $code $distance]
                }
                incr code
            }
        }
        set point [lrange $best 0 1]
        if {$point ni $points} {
            lappend points $point
        }
    }
    return $points
}

# Averages of SWEEPS noisy model sweeps, lit and dark, and the fitted
# lifetime. Returns {tau skews lit dark}.
proc averaged_fit {image folder parameters points lifetime peak sweeps firstSeed} {
    set count [llength $points]
    set litSum [lrepeat $count 0.0]
    set darkSum [lrepeat $count 0.0]
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        foreach kind {lit dark} light [list $peak 0] {
            set seed [expr {$firstSeed + 2 * $sweep + ($kind eq "dark")}]
            set held [model_run::simulate $image $folder lifetime_$kind $parameters $points \
                [dict create fluor_peak $light lifetime_ns [expr {$lifetime * 1e9}] seed $seed]]
            set sum [expr {$kind eq "lit" ? "litSum" : "darkSum"}]
            set $sum [lmap total [set $sum] value $held {expr {$total + $value}}]
        }
    }
    set lit [lmap total $litSum {expr {$total / $sweeps}}]
    set dark [lmap total $darkSum {expr {$total / $sweeps}}]
    set darkLevel [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$dark]] / $count}]
    set skews [lmap point $points {model_run::datasheet_skew $parameters {*}$point}]

    # points whose signal is at least 20 times the averaged noise at OUT
    set floor [expr {20 * 2.0 * [dict get $parameters noise] / sqrt($sweeps)}]
    set tau [model::lifetime $skews $lit $darkLevel [lindex $skews 0] $floor]
    return [list $tau $skews $lit $darkLevel]
}

# read noise at INT from the noise bench's deck at the corner
proc noise_sigma {log} {
    if {![regexp -line {^read_uv = (\S+)$} $log -> microvolts] || ![string is double -strict $microvolts]} {
        error "no read_uv in the noise run"
    }
    return [expr {$microvolts * 1e-6}]
}

proc record_table {paramsPath} {
    global here lifetime sweeps
    set root [file normalize [file join $here ..]]
    set parameters [dict create]
    set channel [open $paramsPath]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set parameters $name $value
        } elseif {$line ne "" && ![string match #* $line]} {
            close $channel
            error "unreadable line in $paramsPath: $line"
        }
    }
    close $channel
    foreach name {noise gain_error offset laser_pin fine31} {
        if {![dict exists $parameters $name]} {
            error "$paramsPath has no $name"
        }
    }
    set folder [file dirname $paramsPath]
    set image [model_run::compile $folder]
    set longSweeps 32
    set rows {}
    set lifetimes {2e-9 5e-9 10e-9 15e-9 20e-9 30e-9}
    set peaks {20e-6 80e-6 200e-6}
    set total [expr {[llength $lifetimes] * [llength $peaks]}]
    set case 0
    foreach tau $lifetimes {
        foreach peak $peaks {
            incr case
            # keep the first sample inside full scale: peak x tau is the charge
            if {$peak * $tau > 2.2e-12} {
                set peak [expr {2.2e-12 / $tau}]
            }
            puts [format "lifetime: case %d of %d, %.0f ns at %.1f uA, %d sweeps" \
                $case $total [expr {$tau * 1e9}] [expr {$peak * 1e6}] $longSweeps]
            set points [lifetime_points $parameters $tau 16]
            if {[catch {averaged_fit $image $folder $parameters $points $tau $peak $longSweeps 5001} result]} {
                lappend rows [list $tau $peak [llength $points] {} {} "fit failed: $result"]
                continue
            }
            lassign $result fitted skews lit darkLevel
            set error [expr {100.0 * abs($fitted - $tau) / $tau}]
            set first [expr {1e3 * ([lindex $lit 0] - $darkLevel)}]
            lappend rows [list $tau $peak [llength $points] $first $fitted $error]
        }
    }

    set path [file join $root doc lifetime.rst]
    set channel [open $path w]
    puts $channel ".. Generated by make lifetime (tclsh scripts/lifetime.tcl -record PARAMS); do not edit."
    puts $channel ".. PARAMS are the model parameters of the lifetime bench's block runs at typical."
    puts $channel ""
    puts $channel "Lifetime recovery on the model"
    puts $channel "=============================="
    puts $channel ""
    puts $channel "The real-number model runs the channel over skew sweeps of a monoexponential"
    puts $channel "fluorescence decay, with read noise of [format %.1f [expr {[dict get $parameters noise] * 1e6}]] uV rms at INT per sample (the"
    puts $channel "noise deck's .noise estimate at typical and 85 C). Each case averages $longSweeps lit and $longSweeps"
    puts $channel "dark sweeps with fixed seeds, takes the dark level off and fits the lifetime"
    puts $channel "log-linearly over the points from 2 ns after the laser's fall to four lifetimes"
    puts $channel "whose signal is at least 20 times the averaged noise. The parameters come from"
    puts $channel "the block runs of the lifetime bench at typical (extracted amplifier, other"
    puts $channel "blocks from schematic). A case misses when the error passes the"
    puts $channel "specification's 5 %. The first signal is the held output at the first point"
    puts $channel "less the dark level."
    puts $channel ""
    puts $channel ".. list-table::"
    puts $channel "   :header-rows: 1"
    puts $channel ""
    puts $channel "   * - Lifetime (ns)"
    puts $channel "     - Peak current (uA)"
    puts $channel "     - Points"
    puts $channel "     - First signal (mV)"
    puts $channel "     - Fitted (ns)"
    puts $channel "     - Error (%)"
    puts $channel "     - Result"
    set misses 0
    foreach row $rows {
        lassign $row tau peak count first fitted error
        puts $channel [format "   * - %.0f" [expr {$tau * 1e9}]]
        puts $channel [format "     - %.1f" [expr {$peak * 1e6}]]
        puts $channel "     - $count"
        if {$fitted eq ""} {
            puts $channel "     -"
            puts $channel "     -"
            puts $channel "     -"
            puts $channel "     - miss: $error"
            incr misses
            continue
        }
        puts $channel [format "     - %.2f" $first]
        puts $channel [format "     - %.3f" [expr {$fitted * 1e9}]]
        puts $channel [format "     - %.2f" $error]
        if {$error > 5} {
            puts $channel "     - miss"
            incr misses
        } else {
            puts $channel "     - pass"
        }
    }
    puts $channel ""
    puts $channel "[llength $rows] cases, $misses missed."
    close $channel
    puts "lifetime: wrote $path, [llength $rows] cases, $misses missed"
}

if {[lindex $argv 0] eq "-record"} {
    if {[llength $argv] != 2} {
        fail "usage: tclsh scripts/lifetime.tcl -record PARAMS"
    }
    if {[catch {record_table [lindex $argv 1]} message]} {
        fail $message
    }
    exit 0
}

if {[catch {
    spicedeck::environment
    set folder $env(SIGNOFF_DIR)
    set decks [model_run::block_decks]
    # The read noise is specified at 85 C, as the noise row runs it, and the
    # noise deck finds no operating point at slow_cold's 0 C.
    set noiseDeck [spicedeck::compose "isslume read noise per sample at INT, an estimate from .noise in each phase" \
        "[spicedeck::body bench/noise.sp]\n.temp 85"]

    puts "lifetime: block runs of the release path, gain and ADC pedestal, and edge, and the noise deck"
    set logs [spicedeck::run_all [list model_timing [dict get $decks model_timing] \
        model_gain [dict get $decks model_gain] noise $noiseDeck]]
    spicedeck::run model_edge [dict get $decks model_edge]
    set parameters [model_run::parameters $folder]
    dict set parameters noise [noise_sigma [dict get $logs noise]]

    set channel [open [file join $folder lifetime.params] w]
    puts $channel "# isslume model parameters, corner $env(SIGNOFF_CORNER), from the lifetime bench's block runs"
    puts $channel [model::parameter_lines $parameters]
    close $channel

    puts "lifetime: $sweeps lit and $sweeps dark sweeps on the model"
    set image [model_run::compile $folder]
    set points [lifetime_points $parameters $lifetime 16]
    lassign [averaged_fit $image $folder $parameters $points $lifetime $fluorPeak $sweeps $firstSeed] \
        tau skews lit darkLevel
} message]} {
    fail $message
}

puts "  skew_ns   held_mv (averaged, dark [format %.3f [expr {$darkLevel * 1e3}]] mV)"
foreach skew $skews value $lit {
    puts [format "  %7.3f  %8.3f" [expr {$skew * 1e9}] [expr {$value * 1e3}]]
}
puts "note: the lifetime comes from the real-number model with parameters from this bench's block runs at $env(SIGNOFF_CORNER), and its read noise is the noise deck's .noise estimate at 85 C"
held::figure noise_uv [expr {[dict get $parameters noise] * 1e6}]
held::figure tau_ns [expr {$tau * 1e9}]
held::figure err_pct [expr {100.0 * abs($tau - $lifetime) / $lifetime}]
