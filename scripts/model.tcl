# Model bench: block runs at the corner give the real-number model its
# parameters, then the model and the whole channel on transistors run the
# same skew sweep and are compared on the held output. Run by signoff as a
# command bench.

set here [file dirname [file normalize [info script]]]
foreach library {spicedeck rawfile measure held edge_audit model_lib model_run} {
    source [file join $here $library.tcl]
}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# sweep: release lead over the light's fall near the edge, then coarse steps
# down the decay, the longest last since the run stops at its hold
set edgeTargets {-0.2e-9 0.3e-9}
set coarseSteps {3 17}
set firstWindow 0.8232e-6
set windowLength 1e-6
set clockPeriod 2e-9

# Transistor sweep: the model bench's deck with the codes of each window and
# the run's control block appended.
proc transistor_deck {points} {
    global firstWindow windowLength clockPeriod
    set body [spicedeck::body bench/model_channel.sp]
    foreach {source column} {vcoarse 0 vfine 1} {
        set pwl "0 [lindex $points 0 $column]"
        for {set index 1} {$index < [llength $points]} {incr index} {
            set change [expr {$firstWindow + ($index - 1) * $windowLength + 0.75 * $windowLength}]
            append pwl [format " %.6g %d %.6g %d" $change [lindex $points [expr {$index - 1}] $column] \
                [expr {$change + 1e-9}] [lindex $points $index $column]]
        }
        set node [expr {$column == 0 ? "seq_coarse_code" : "seq_fine_code"}]
        append body "\n$source $node 0 pwl($pwl)"
    }
    set last [lindex $points end 0]
    set stop [expr {$firstWindow + ([llength $points] - 1) * $windowLength
        + (300 + $last) * $clockPeriod + 30e-9}]
    # KLU costs more per load but far less per factorisation, about 15 % less
    # in all on this deck. It refuses the matrix that the tap mux's floating
    # nodes give at slow_cold's operating point, so every node gets 1 Tohm to
    # ground, which moves INT by nanovolts over a window.
    set vectors [concat v(adc) v(seq_hold) v(xdut.rst_g) v(laser_drive) \
        {@n.xdut.xfront.xm1.nsg13_lv_nmos[ids]} [edge_audit::vectors]]
    append body "\n.option klu rshunt=1e12\n.control\nset num_threads=1\nsave $vectors\n"
    append body [format "tran 10n %.6g\n" $stop]
    append body "write model_channel.raw $vectors\nrusage everything\n.endc\n"
    return [spicedeck::compose "isslume whole channel over a skew sweep, for the model bench" $body]
}

proc fluor_peak {} {
    set body [spicedeck::body bench/model_channel.sp]
    if {![regexp -line {^\.param fluor_peak=(\S+)u$} $body -> microamperes]} {
        error "bench/model_channel.sp has no line '.param fluor_peak=...u'"
    }
    return [expr {$microamperes * 1e-6}]
}

if {[catch {
    spicedeck::environment
    set folder $env(SIGNOFF_DIR)
    set vddd [model_run::vddd]
    set decks [model_run::block_decks]

    # release path first, since the sweep's codes depend on it
    puts "model: block run of the release and LASER paths"
    spicedeck::run model_timing [dict get $decks model_timing]
    set timing [model::timing [rawfile::read [file join $folder model_timing.raw]] \
        $model_run::timingEvent $vddd]
    set lead [expr {[dict get $timing seq_output] + [dict get $timing insertion]
        - [dict get $timing laser_pin] - $model::driverDelay - $model::laserEdge / 2}]
    set points [model::sweep_points $edgeTargets $coarseSteps $lead [dict get $timing fine]]

    # The edge points go second and third, since at typical the point before
    # the edge held 1.5 mV more in the first window after the wake count than
    # in the second.
    set points [concat [lrange $points 2 2] [lrange $points 0 1] [lrange $points 3 end]]

    # whole channel beside the edge run, then the gain run
    puts "model: whole channel over [llength $points] windows ($points) beside the edge block run"
    set logs [spicedeck::run_all [list model_channel [transistor_deck $points] \
        model_edge [dict get $decks model_edge]]]
    puts "model: block run of the gain and the ADC's pedestal"
    spicedeck::run model_gain [dict get $decks model_gain]

    set parameters [model_run::parameters $folder]
    set switchOff [model::switch_off [rawfile::read [file join $folder model_edge.raw]] $vddd \
        $model_run::switchCurrent]
    set channel [open [file join $folder model.params] w]
    puts $channel "# isslume model parameters, corner $env(SIGNOFF_CORNER), from the model bench's block runs"
    puts $channel [model::parameter_lines $parameters]
    close $channel

    # held outputs on transistors, once their logic is shown to have kept its cycles
    set audit [edge_audit::bench_run [file join $folder model_channel.raw] [file join $folder model_channel.log]]
    set raw [rawfile::read [file join $folder model_channel.raw]]
    set samples [held::samples $raw v(seq_hold) v(adc) [expr {$vddd / 2}]]
    if {[llength $samples] != [llength $points]} {
        error "the transistor run holds [llength $samples] samples for [llength $points] points"
    }
    set transistor [lmap sample $samples {lindex $sample 1}]
    set channelOff [model_run::channel_switch_off $raw $vddd]
    if {![regexp {Total analysis time \(seconds\) = (\S+)} [dict get $logs model_channel] -> seconds]} {
        error "the transistor sweep's log gives no analysis time"
    }
    puts [format "model: transistor sweep took %.0f seconds of analysis" $seconds]

    # the same sweep on the model
    set image [model_run::compile $folder]
    set modelHeld [model_run::simulate $image $folder sweep $parameters $points \
        [dict create fluor_peak [fluor_peak]]]
    set error [model::agreement $modelHeld $transistor $model::fullScale]

    set channel [open [file join $folder sweep.dat] w]
    puts $channel "# corner $env(SIGNOFF_CORNER): held output of the model and of the transistors (extracted amplifier, other blocks from schematic)"
    puts $channel "# coarse fine skew_ns model_mv transistor_mv"
    foreach point $points a $modelHeld b $transistor {
        lassign $point coarse fine
        puts $channel [format "%d %d %.4f %.3f %.3f" $coarse $fine \
            [expr {1e9 * [model_run::datasheet_skew $parameters $coarse $fine]}] \
            [expr {1e3 * $a}] [expr {1e3 * $b}]]
    }
    close $channel
} message]} {
    fail $message
}

puts [join $audit \n]
puts "note: the model's figures come from the real-number model with parameters from this bench's block runs at $env(SIGNOFF_CORNER); the transistor figures from the whole channel with the extracted amplifier and the other blocks from schematic"
puts "model: held output in mV, full scale 400 mV at OUT (200 mV at INT)"
puts "  coarse fine   skew_ns     model  transistors"
foreach point $points a $modelHeld b $transistor {
    lassign $point coarse fine
    puts [format "  %6d %4d %9.3f %9.3f %9.3f" $coarse $fine \
        [expr {1e9 * [model_run::datasheet_skew $parameters $coarse $fine]}] \
        [expr {1e3 * $a}] [expr {1e3 * $b}]]
}
foreach line [model_run::figures $parameters] {
    puts [string map {model. {}} $line]
}
held::figure switch_off_ps [expr {$switchOff * 1e12}] %.1f
foreach {window delay} $channelOff {
    puts [format "model: transistor sweep window %d, reset switch off %.1f ps after RST_G's mid fall" \
        $window [expr {$delay * 1e12}]]
}
held::figure err_pct_fs $error
