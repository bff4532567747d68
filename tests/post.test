package require tcltest
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
source [file join $here cases rawwriter.tcl]
source [file join $here cases post_cases.tcl]
source [file join $here cases audit_cases.tcl]
set scratch [makeDirectory post_scratch]

proc run_post {script folder {environment {}}} {
    set saved [array get ::env]
    array set ::env $environment
    set status [catch {exec tclsh [file join $::scripts $script] $folder 2>@1} output]
    array unset ::env
    array set ::env $saved
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc fresh {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc fresh_wake {name} {
    set folder [fresh $name]
    postcase::write [file join $folder overload.raw] [postcase::held_series {0.9 0.3001 0.3}]
    return $folder
}

# gate edge

test gate-edge-tau {a 310 ps edge comes back as 310 ps within 2 %} -body {
    set folder [fresh gate]
    set skews {}
    for {set i 0} {$i < 40} {incr i} { lappend skews [expr {-1e-9 + $i * 90e-12}] }
    postcase::write [file join $folder gate_edge_c1.raw] [postcase::gate_edge 310e-12 [concat 0 $skews]]
    lassign [run_post gate_edge_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    expr {$status == 0 && abs([figure $output tau_ps] - 310) < 6.2}
} -result 1

test gate-edge-factor-two {a 620 ps edge is not read as 310 ps} -body {
    set folder [fresh gate2]
    set skews {}
    for {set i 0} {$i < 50} {incr i} { lappend skews [expr {-1e-9 + $i * 90e-12}] }
    postcase::write [file join $folder gate_edge_c1.raw] [postcase::gate_edge 620e-12 [concat 0 $skews]]
    lassign [run_post gate_edge_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    expr {$status == 0 && abs([figure $output tau_ps] - 620) < 12.4}
} -result 1

test gate-edge-early-side {points where the gate opens under the laser are left out of the fit} -body {
    set folder [fresh gate_early]
    set skews {}
    for {set i 0} {$i < 40} {incr i} { lappend skews [expr {-1e-9 + $i * 90e-12}] }
    postcase::write [file join $folder gate_edge_c1.raw] [postcase::gate_edge 310e-12 [concat 0 $skews] 1]
    lassign [run_post gate_edge_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    expr {$status == 0 && abs([figure $output tau_ps] - 310) < 6.2}
} -result 1

test gate-edge-overshoot {a fast overshoot before the final approach is left out of the fit} -body {
    set folder [fresh gate_overshoot]
    set skews {}
    for {set i 0} {$i < 40} {incr i} { lappend skews [expr {-1e-9 + $i * 90e-12}] }
    postcase::write [file join $folder gate_edge_c1.raw] [postcase::gate_edge 310e-12 [concat 0 $skews] 2]
    lassign [run_post gate_edge_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    expr {$status == 0 && abs([figure $output tau_ps] - 310) < 6.2}
} -result 1

test gate-edge-no-record {an empty run folder fails} -body {
    lassign [run_post gate_edge_post.tcl [fresh gate_empty] {SIGNOFF_VDDD 1.2}] status output
    list $status [string match *no\ gate_edge_c*.raw* $output]
} -result {1 1}

# channel

test channel-lifetime {held samples of a 15 ns decay give 15 ns} -body {
    set folder [fresh channel]
    set dark 0.302
    set early [expr {$dark + 0.2 * exp(-13.5 / 15.0)}]
    set late [expr {$dark + 0.2 * exp(-29.5 / 15.0)}]
    postcase::write [file join $folder channel.raw] [postcase::with_sequencer [postcase::held_series [list $dark $early $late]]]
    postcase::run_log $folder
    lassign [run_post channel_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    list $status [format %.2f [figure $output tau_ns]] [expr {[figure $output lifetime_err_pct] < 0.1}]
} -result {0 15.00 1}

test channel-swapped {samples in the wrong order fail rather than give a lifetime} -body {
    set folder [fresh channel_swapped]
    set dark 0.302
    set early [expr {$dark + 0.2 * exp(-13.5 / 15.0)}]
    set late [expr {$dark + 0.2 * exp(-29.5 / 15.0)}]
    postcase::write [file join $folder channel.raw] [postcase::with_sequencer [postcase::held_series [list $dark $late $early]]]
    postcase::run_log $folder
    lindex [run_post channel_post.tcl $folder {SIGNOFF_VDDD 1.2}] 0
} -result 1

test channel-missing-sample {two samples instead of three fail} -body {
    set folder [fresh channel_short]
    postcase::write [file join $folder channel.raw] [postcase::with_sequencer [postcase::held_series {0.30 0.40}]]
    postcase::run_log $folder
    lassign [run_post channel_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    list $status [string match {*expected 3 held samples*} $output]
} -result {1 1}

test channel-garbled {a garbled raw file fails} -body {
    set folder [fresh channel_garbled]
    set channel [open [file join $folder channel.raw] w]
    puts $channel "Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 9\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n123"
    close $channel
    postcase::run_log $folder
    lassign [run_post channel_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    list $status [string match {*truncated*} $output]
} -result {1 1}

test channel-void {a run whose sequencer slipped a cycle prints no figure and fails} -body {
    set folder [fresh channel_void]
    set dark 0.302
    set early [expr {$dark + 0.2 * exp(-13.5 / 15.0)}]
    set late [expr {$dark + 0.2 * exp(-29.5 / 15.0)}]
    lassign [postcase::with_sequencer [postcase::held_series [list $dark $early $late]]] times columns
    set events [auditcase::shift_one [auditcase::schedule 11 {8 8 8 8}] hold fall [expr {911 + 308}] -1]
    set slipped [auditcase::record $events {{0.0 0.0} {20.0e-9 0.0} {20.05e-9 1.2}} {{0.0 8}} [lindex $times end]]
    set corners [lmap t [dict get $slipped data time] v [dict get $slipped data v(seq_hold_a)] {list $t $v}]
    dict set columns v(seq_hold_a) [lmap t $times {auditcase::value_at $corners $t}]
    postcase::write [file join $folder channel.raw] [list $times $columns]
    postcase::run_log $folder
    lassign [run_post channel_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    list $status [string match {*void*HOLD fall due at window 2*} $output] [string match {*tau_ns*} $output]
} -result {1 1 0}

test channel-warnings {a clean run prints the d_cosim warnings of its log} -body {
    set folder [fresh channel_warnings]
    set dark 0.302
    set early [expr {$dark + 0.2 * exp(-13.5 / 15.0)}]
    set late [expr {$dark + 0.2 * exp(-29.5 / 15.0)}]
    postcase::write [file join $folder channel.raw] [postcase::with_sequencer [postcase::held_series [list $dark $early $late]]]
    postcase::run_log $folder
    lassign [run_post channel_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    list $status [figure $output cosim_warnings] [figure $output cosim_windows]
} -result {0 1 2}

# wake

test wake-first-sample-good {release at 0.2 us, every sample settled: the first one counts} -body {
    set folder [fresh_wake wake]
    postcase::write [file join $folder wake_a.raw] [postcase::held_series {0.5 0.5 0.5 0.5} {0.2e-6}]
    lassign [run_post wake_post.tcl $folder] status output
    list $status [format %.2f [figure $output wake_us]]
} -result {0 0.40}

test wake-first-sample-off {a first sample 1 mV off pushes the wake time one window later} -body {
    set folder [fresh_wake wake_off]
    postcase::write [file join $folder wake_a.raw] [postcase::held_series {0.501 0.5 0.5 0.5} {0.2e-6}]
    lassign [run_post wake_post.tcl $folder] status output
    list $status [format %.2f [figure $output wake_us]]
} -result {0 1.40}

test wake-worst-of-cases {the later of two cases is the figure, in either order} -body {
    set results {}
    foreach order {{a b} {b a}} {
        set folder [fresh_wake wake_order]
        postcase::write [file join $folder wake_[lindex $order 0].raw] [postcase::held_series {0.5 0.5 0.5} {0.2e-6}]
        postcase::write [file join $folder wake_[lindex $order 1].raw] [postcase::held_series {0.49 0.5 0.5} {0.2e-6}]
        lappend results [format %.2f [figure [lindex [run_post wake_post.tcl $folder] 1] wake_us]]
    }
    set results
} -result {1.40 1.40}

test wake-overload-residue {the dark sample after an overload is compared with the next dark one} -body {
    set folder [fresh_wake wake_overload]
    postcase::write [file join $folder wake_a.raw] [postcase::held_series {0.5 0.5 0.5} {0.2e-6}]
    lassign [run_post wake_post.tcl $folder] status output
    list $status [format %.2f [figure $output overload_residue_mv]]
} -result {0 0.10}

test wake-overload-missing {a run without its overload record fails} -body {
    set folder [fresh wake_no_overload]
    postcase::write [file join $folder wake_a.raw] [postcase::held_series {0.5 0.5 0.5} {0.2e-6}]
    lassign [run_post wake_post.tcl $folder] status output
    list $status [string match {*overload.raw*} $output]
} -result {1 1}

test wake-too-few-samples {one sample after release is not enough to judge} -body {
    set folder [fresh_wake wake_short]
    postcase::write [file join $folder wake_a.raw] [postcase::held_series {0.5} {0.2e-6}]
    lassign [run_post wake_post.tcl $folder] status output
    list $status [string match {*needs 2 or more*} $output]
} -result {1 1}

# typ

test typ-referred {the lit sample less the dark one, halved, is the signal at INT} -body {
    set folder [fresh typ]
    postcase::write [file join $folder typ.raw] [postcase::with_sequencer [postcase::held_series {0.302 0.502}]]
    postcase::run_log $folder
    lassign [run_post typ_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    list $status [format %.1f [figure $output held_int_mv]] [format %.1f [figure $output held_out_mv]]
} -result {0 100.0 502.0}

test typ-after-switch {the capacitor is read once the switch has opened, with its injection} -body {
    set folder [fresh typ_injection]
    set edges [dict create v(adc) {0.3} v(seq_hold) {0}]
    foreach {start value kick} {0 0.302 0.0054 1e-6 0.502 0.0031} {
        dict lappend edges v(adc) [list [expr {$start + 0.5e-6}] $value] \
            [list [expr {$start + 0.6e-6 + 100e-12}] [expr {$value + $kick}]]
        dict lappend edges v(seq_hold) [list [expr {$start + 0.5e-6}] 1.2] [list [expr {$start + 0.6e-6}] 0]
    }
    postcase::write [file join $folder typ.raw] [postcase::with_sequencer [postcase::record 2e-6 20e-9 $edges]]
    postcase::run_log $folder
    lassign [run_post typ_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    list $status [format %.1f [figure $output dark_out_mv]] [format %.1f [figure $output held_out_mv]]
} -result {0 307.4 505.1}

test typ-hold-at-end {a HOLD fall within 1 ns of the end of the record fails} -body {
    set folder [fresh typ_end]
    set edges [dict create v(adc) {0.3} v(seq_hold) {0}]
    dict lappend edges v(seq_hold) [list 0.5e-6 1.2] [list 0.6e-6 0] [list 1.5e-6 1.2] [list 1.9995e-6 0]
    postcase::write [file join $folder typ.raw] [postcase::with_sequencer [postcase::record 2e-6 20e-9 $edges]]
    postcase::run_log $folder
    lassign [run_post typ_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    list $status [string match {*outside*} $output]
} -result {1 1}

test typ-missing-window {one sample instead of two fails} -body {
    set folder [fresh typ_short]
    postcase::write [file join $folder typ.raw] [postcase::with_sequencer [postcase::held_series {0.302}]]
    postcase::run_log $folder
    lassign [run_post typ_post.tcl $folder {SIGNOFF_VDDD 1.2}] status output
    list $status [string match {*expected 2 held samples*} $output]
} -result {1 1}

# skew

proc skew_delays {changes} {
    set delays {}
    set delay 800e-12
    for {set code 0} {$code < 32} {incr code} {
        lappend delays $delay
        set step 90e-12
        if {[dict exists $changes $code]} {
            set step [dict get $changes $code]
        }
        set delay [expr {$delay + $step}]
    }
    return $delays
}

test skew-steps {the smallest and largest steps and the range come out as built} -body {
    set folder [fresh skew]
    postcase::write [file join $folder skew.raw] [postcase::skew [skew_delays {9 60e-12 20 130e-12}]]
    lassign [run_post skew_post.tcl $folder] status output
    list $status [figure $output step_min_ps] [figure $output step_max_ps] [figure $output range_ps]
} -result {0 60.00 130.00 2800.0}

test skew-mean-step {the mean step is the range over 31 steps, not over 32 codes} -body {
    set folder [fresh skew_mean]
    postcase::write [file join $folder skew.raw] [postcase::skew [skew_delays {3 150e-12}]]
    lassign [run_post skew_post.tcl $folder] status output
    list $status [figure $output step_mean_ps]
} -result {0 91.94}

test skew-non-monotonic {a code that comes earlier than the one before shows as a negative step} -body {
    set folder [fresh skew_back]
    postcase::write [file join $folder skew.raw] [postcase::skew [skew_delays {15 -40e-12}]]
    lassign [run_post skew_post.tcl $folder] status output
    list $status [figure $output step_min_ps]
} -result {0 -40.00}

test skew-missing-code {a record with 31 codes fails} -body {
    set folder [fresh skew_short]
    postcase::write [file join $folder skew.raw] [postcase::skew [lrange [skew_delays {}] 0 30]]
    lassign [run_post skew_post.tcl $folder] status output
    list $status [string match {*expected one fall for each of 32 codes*} $output]
} -result {1 1}

test skew-stage-share {a 52 ps ramp in stage delays of 90 and 100 ps leaves a share of 0.453} -body {
    set folder [fresh skew_share]
    postcase::write [file join $folder skew.raw] [postcase::skew [skew_delays {}] {90e-12 100e-12}]
    lassign [run_post skew_post.tcl $folder] status output
    list $status [figure $output stage_delay_ps] [figure $output stage_starved_ps] [figure $output unstarved_share]
} -result {0 95.00 52.00 0.453}

test skew-stage-order {the same stage delays in the other order give the same breakdown} -body {
    set folder [fresh skew_share_order]
    postcase::write [file join $folder skew.raw] [postcase::skew [skew_delays {}] {100e-12 90e-12}]
    lassign [run_post skew_post.tcl $folder] status output
    list $status [figure $output stage_delay_ps] [figure $output unstarved_share]
} -result {0 95.00 0.453}

test skew-stage-swapped {a node B that rises at the release fails} -body {
    set folder [fresh skew_share_swapped]
    postcase::write [file join $folder skew.raw] [postcase::skew [skew_delays {}] {90e-12} "" rise]
    lassign [run_post skew_post.tcl $folder] status output
    list $status [string match {*B falls out of order*} $output]
} -result {1 1}

test skew-stage-missing {a record without stage 16's node fails} -body {
    set folder [fresh skew_share_missing]
    postcase::write [file join $folder skew.raw] [postcase::skew [skew_delays {}] {90e-12} {v("xline.b[16]")}]
    lassign [run_post skew_post.tcl $folder] status output
    list $status [string match {*no vector*xline.b*} $output]
} -result {1 1}

# noise shares

# a frequency grid from 0 to 1 MHz, a weight of one, and flat spectra
proc noise_raw {path densities {weighted 1}} {
    set frequency {}
    set ones {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend frequency [expr {$i * 1e4}]
        lappend ones 1.0
    }
    set names [list frequency onoise_spectrum]
    set columns [list $frequency $ones]
    if {$weighted} {
        lappend names weight
        lappend columns $ones
    }
    dict for {device density} $densities {
        lappend names onoise_n.$device.nsg13_lv_nmos onoise_n.$device.nsg13_lv_nmos_flicker
        set column {}
        foreach f $frequency { lappend column $density }
        lappend columns $column $column
    }
    rawwriter::write $path $names $columns
}

# the run folder's netlist, from tests/cases, beside the raw file
proc noise_folder {name {netlist noise_extracted.spice}} {
    set folder [fresh $name]
    file copy [file join $::here cases $netlist] [file join $folder cells.spice]
    return $folder
}

proc run_noise {folder} {
    set status [catch {exec tclsh [file join $::scripts noise_post.tcl] $folder \
        [file join $::here cases noise_schematic.spice] 2>@1} output]
    return [list $status $output]
}

test noise-share {2e-8 V/rtHz over 1 MHz is 20 uV at ADC, 10 uV at INT, and a 1e-8 device is half} -body {
    set folder [noise_folder noise]
    noise_raw [file join $folder noise_amp.raw] {xamp.x3 2e-8 xamp.x2 1e-8}
    lassign [run_noise $folder] status output
    list $status [figure $output device_largest_uv] \
        [regexp {MP1 +10.00\n +M2 +5.00} $output]
} -result {0 10 1}

test noise-share-order {the larger share comes first in either order of the file} -body {
    set folder [noise_folder noise_order]
    noise_raw [file join $folder noise_amp.raw] {xamp.x2 1e-8 xamp.x3 2e-8}
    lassign [run_noise $folder] status output
    list $status [figure $output device_largest_uv] [regexp {^[^\n]*\n +MP1 } $output]
} -result {0 10 1}

test noise-share-fingers {two fingers of M1, one with drain and source swapped, add in power} -body {
    set folder [noise_folder noise_fingers]
    noise_raw [file join $folder noise_amp.raw] {xamp.x0 1e-8 xamp.x1 1e-8 xamp.x2 1e-8}
    lassign [run_noise $folder] status output
    list $status [regexp {M1 +7.07\n +M2 +5.00} $output]
} -result {0 1}

test noise-share-dummies {dummies of one bus take its name, bench devices their instance path} -body {
    set folder [noise_folder noise_dummies]
    noise_raw [file join $folder noise_amp.raw] {xamp.x4 1e-8 xadc.xp 3e-8}
    lassign [run_noise $folder] status output
    list $status [regexp {ADC.XP +15.00\n +MDUM +5.00} $output]
} -result {0 1}

test noise-share-schematic {a schematic amplifier keeps its own names} -body {
    set folder [noise_folder noise_schematic noise_schematic.spice]
    noise_raw [file join $folder noise_amp.raw] {xamp.xm2 1e-8}
    lassign [run_noise $folder] status output
    list $status [regexp {M2 +5.00} $output]
} -result {0 1}

test noise-share-unmatched {an amplifier device with no schematic match fails and is named} -body {
    set folder [noise_folder noise_unmatched]
    set path [file join $folder cells.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [string map {"X3 VDDA pb dl" "X3 VDDA pb dr"} $text]
    close $channel
    noise_raw [file join $folder noise_amp.raw] {xamp.x3 1e-8}
    lassign [run_noise $folder] status output
    list $status [string match {*x3 * matches no schematic device*} $output]
} -result {1 1}

test noise-share-no-netlist {a run folder without its netlist fails} -body {
    set folder [fresh noise_no_netlist]
    noise_raw [file join $folder noise_amp.raw] {xamp.x2 1e-8}
    lassign [run_noise $folder] status output
    list $status [string match {*no netlist*cells.spice*} $output]
} -result {1 1}

test noise-share-no-weight {a file without the weight fails} -body {
    set folder [noise_folder noise_weight]
    noise_raw [file join $folder noise_amp.raw] {xamp.x2 2e-8} 0
    lassign [run_noise $folder] status output
    list $status [string match {*weight*} $output]
} -result {1 1}

test noise-share-garbled {a garbled raw file fails} -body {
    set folder [noise_folder noise_garbled]
    set channel [open [file join $folder noise_amp.raw] w]
    puts $channel "Title: broken\nNo. Variables: 3\nBinary:\nxyz"
    close $channel
    lassign [run_noise $folder] status output
    set status
} -result 1

removeDirectory post_scratch
