# Block runs that give the model its parameters at a corner, and runs of the
# model in Icarus. Shared by the model and lifetime benches, which each make
# their own runs. Sourced after spicedeck, rawfile, measure, held and
# model_lib.

namespace eval model_run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable timingEvent 5e-9
    variable gainCharge 1.6e-12
    variable vref 0.3
    # the reset switch's channel current, as ngspice names the saved
    # @n.xfront.xm1.nsg13_lv_nmos[ids] in a raw file
    variable switchCurrent {i(@n.xfront.xm1.nsg13_lv_nmos[ids])}
    variable channelSwitchCurrent {i(@n.xdut.xfront.xm1.nsg13_lv_nmos[ids])}
}

# Switch-off instant after RST_G's mid fall in each window of the transistor
# sweep whose laser is still on at the release: a list of window and delay.
proc model_run::channel_switch_off {raw vddd} {
    variable channelSwitchCurrent
    set half [expr {$vddd / 2}]
    set times [rawfile::vector $raw time]
    set values [rawfile::vector $raw $channelSwitchCurrent]
    set lasers [measure::crossings $times [rawfile::vector $raw v(laser_drive)] 0.5 fall]
    set result {}
    set window 0
    foreach gate [measure::crossings $times [rawfile::vector $raw v(xdut.rst_g)] $half fall] {
        incr window
        set laser ""
        foreach instant $lasers {
            if {$instant > $gate - 5e-9} {
                set laser $instant
                break
            }
        }
        if {$laser eq "" || $laser - $gate < 0.1e-9} {
            continue
        }
        set before [measure::at $times $values [expr {$gate - 0.5e-9}]]
        foreach instant [measure::crossings $times $values [expr {$before / 2}] fall] {
            if {$instant > $gate - 0.5e-9} {
                lappend result $window [expr {$instant - $gate}]
                break
            }
        }
    }
    return $result
}

proc model_run::vddd {} {
    if {![info exists ::env(SIGNOFF_VDDD)]} {
        error "SIGNOFF_VDDD is not set"
    }
    return $::env(SIGNOFF_VDDD)
}

# Decks of the block runs, name -> deck text.
proc model_run::block_decks {} {
    set decks {}
    foreach {name title} {
        model_timing "model timing: release path over the 32 taps and the LASER pin path"
        model_gain "model gain: held output against a known charge"
        model_edge "model edge: held output as the release steps across the laser's fall"
    } {
        lappend decks $name [spicedeck::compose $title [spicedeck::body bench/$name.sp]]
    }
    return $decks
}

# The model's parameters from the block runs' records in FOLDER.
proc model_run::parameters {folder} {
    variable timingEvent
    variable gainCharge
    variable vref
    variable switchCurrent
    set vddd [vddd]
    set timing [model::timing [rawfile::read [file join $folder model_timing.raw]] $timingEvent $vddd]
    set gain [model::gain [rawfile::read [file join $folder model_gain.raw]] $gainCharge $vref $vddd]
    set chargeGain [expr {[dict get $gain gain] / [dict get $gain c_total]}]
    set edge [rawfile::read [file join $folder model_edge.raw]]
    lassign [model::edge_points $edge $vddd] points dark
    lassign [model::edge_fit $points $dark $chargeGain] tauEdge fitOpen

    # The switch opens where its current stops, and the deficit that the fit's
    # one pole leaves at that instant is scaled to the one the fit found.
    set gateOpen [model::switch_off $edge $vddd $switchCurrent]
    set scale [expr {exp(($gateOpen - $fitOpen) / $tauEdge)}]
    set lead [model::steady_lead $points $dark $chargeGain $tauEdge $gateOpen $scale]
    lassign [model::adc [rawfile::read [file join $folder model_gain.raw]] $vddd v(seq_hold)] pedestal slope curve

    set parameters [dict create \
        c_int [expr {[dict get $gain c_total] - 1.3e-12}] \
        tau_edge $tauEdge \
        gate_open $gateOpen \
        deficit_scale $scale \
        steady_lead $lead \
        seq_output [dict get $timing seq_output] \
        insertion [dict get $timing insertion] \
        gain_error [expr {1.0 - [dict get $gain gain] / 2.0}] \
        offset [dict get $gain offset] \
        tau_settle [dict get $gain tau_settle] \
        pedestal $pedestal \
        pedestal_slope $slope \
        pedestal_curve $curve]
    set code 0
    foreach delay [dict get $timing fine] {
        dict set parameters fine$code $delay
        incr code
    }
    dict set parameters laser_pin [dict get $timing laser_pin]
    return $parameters
}

# Figure lines of the parameters, in the units a designer reads.
proc model_run::figures {parameters} {
    set fine {}
    for {set code 0} {$code < 32} {incr code} {
        lappend fine [dict get $parameters fine$code]
    }
    set steps [measure::steps $fine]
    set lines {}
    foreach {name value format} [list \
        gain [expr {2.0 * (1.0 - [dict get $parameters gain_error])}] %.5f \
        gain_error_pct [expr {100.0 * [dict get $parameters gain_error]}] %.3f \
        offset_mv [expr {1e3 * [dict get $parameters offset]}] %.3f \
        c_total_pf [expr {1e12 * ([dict get $parameters c_int] + 1.3e-12)}] %.4f \
        tau_settle_ns [expr {1e9 * [dict get $parameters tau_settle]}] %.3f \
        tau_edge_ps [expr {1e12 * [dict get $parameters tau_edge]}] %.1f \
        gate_open_ps [expr {1e12 * [dict get $parameters gate_open]}] %.1f \
        deficit_scale [dict get $parameters deficit_scale] %.4f \
        steady_lead_ps [expr {1e12 * [dict get $parameters steady_lead]}] %.1f \
        pedestal_mv [expr {1e3 * [dict get $parameters pedestal]}] %.3f \
        pedestal_slope_pct [expr {100.0 * [dict get $parameters pedestal_slope]}] %.3f \
        seq_output_ps [expr {1e12 * [dict get $parameters seq_output]}] %.1f \
        insertion_ns [expr {1e9 * [dict get $parameters insertion]}] %.4f \
        laser_pin_ps [expr {1e12 * [dict get $parameters laser_pin]}] %.1f \
        fine_step_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$steps]}] %.2f \
        fine_step_max_ps [expr {1e12 * [tcl::mathfunc::max {*}$steps]}] %.2f \
        fine_range_ps [expr {1e12 * [lindex $fine end]}] %.1f] {
        lappend lines "model.$name = [format $format $value]"
    }
    return $lines
}

# Release's lead over the light's mid fall at COARSE 2, FINE 0.
proc model_run::light_skew {parameters} {
    return [expr {[dict get $parameters seq_output] + [dict get $parameters insertion]
        + [dict get $parameters gate_open] - [dict get $parameters laser_pin]
        - $::model::driverDelay - $::model::laserEdge / 2}]
}

# The skew of the datasheet, (C - 2) x 2 ns plus insertion and fine delay.
proc model_run::datasheet_skew {parameters coarse fine} {
    return [expr {($coarse - 2) * 2e-9 + [dict get $parameters insertion]
        + [dict get $parameters fine$fine]}]
}

# Icarus build of the model under the sequencer's RTL, in FOLDER.
proc model_run::compile {folder} {
    variable root
    set image [file join $folder isslume_sweep.vvp]
    if {[catch {exec iverilog -g2012 -o $image \
            [file join $root rtl sequencer.sv] \
            [file join $root model isslume.sv] \
            [file join $root model isslume_sweep.sv] 2>@1} output]} {
        error "iverilog failed: $output"
    }
    return $image
}

# Runs the model over POINTS ({coarse fine} pairs) with the parameters written
# to FOLDER/NAME.params; returns the held samples in order. OPTIONS are more
# plusargs (fluor_peak, lifetime_ns, noise, seed).
proc model_run::simulate {image folder name parameters points options} {
    set paramsPath [file join $folder $name.params]
    set channel [open $paramsPath w]
    puts $channel [model::parameter_lines [dict remove $parameters laser_pin]]
    close $channel
    set sweepPath [file join $folder $name.sweep]
    set channel [open $sweepPath w]
    foreach point $points {
        puts $channel [join $point " "]
    }
    close $channel

    set arguments [list +params=$paramsPath +sweep=$sweepPath \
        +laser_pin_ns=[expr {[dict get $parameters laser_pin] * 1e9}]]
    dict for {key value} $options {
        lappend arguments +$key=$value
    }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "the model run $name failed: $output"
    }
    set held {}
    set index 0
    foreach line [split $output \n] {
        if {[regexp {^isslume_model: (.*)$} $line -> message]} {
            error "the model run $name: $message"
        }
        if {[regexp {^sample (\d+) coarse (\d+) fine (\d+) held (\S+)$} $line -> sample coarse fine value]} {
            if {$sample != $index || [list $coarse $fine] ne [lindex $points $index]} {
                error "the model run $name: sample $sample at $coarse/$fine out of step"
            }
            lappend held $value
            incr index
        }
    }
    if {[llength $held] != [llength $points]} {
        error "the model run $name gave [llength $held] samples for [llength $points] points"
    }
    return $held
}
