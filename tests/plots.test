package require tcltest
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
source [file join $here cases rawwriter.tcl]
source [file join $here cases post_cases.tcl]
set plotScratch [makeDirectory plots_scratch]

proc plot_runs {name} {
    set folder [file join $::plotScratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# status, printed output and the .dat that came out
proc run_plots {figure runs} {
    set output [file join $runs out.dat]
    set status [catch {exec tclsh [file join $::scripts plots.tcl] $figure $runs $output 2>@1} printed]
    set data ""
    if {[file exists $output]} {
        set channel [open $output]
        set data [read $channel]
        close $channel
    }
    return [list $status $printed $data]
}

# data lines of the block that a header line starts
proc block {data header} {
    set start [string first "\n$header\n" $data]
    if {$start < 0} {
        error "no block '$header' in: $data"
    }
    set rest [string range $data [expr {$start + [string length $header] + 2}] end]
    set end [string first "\n\n" $rest]
    if {$end >= 0} {
        set rest [string range $rest 0 $end-1]
    }
    return [split [string trim $rest] \n]
}

# fine skew

proc skew_log {path first step {count 32}} {
    set text ""
    for {set code 0} {$code < $count} {incr code} {
        append text [format "code %2d delay %.1f ps\n" $code [expr {$first + $code * $step}]]
    }
    put $path "${text}step_min_ps = $step\n"
}

proc skew_runs {name} {
    set runs [plot_runs $name]
    skew_log [file join $runs skew typical post.log] 800 90
    skew_log [file join $runs skew slow_cold post.log] 1300 130
    skew_log [file join $runs skew fast_hot post.log] 600 70
    return $runs
}

# run folders of make crossings, each named after its crossing's temperature
proc skew_crossings {crossings} {
    foreach {crossing temp first step} {
        ff_low_hot 85.0 700 85 ss_passives_bcs 0.0 1250 125 ff_passives_wcs 85.0 650 75
        ff_high_cold 0.0 600 70 ss_low_hot 85.0 1300 120
    } {
        skew_log [file join $crossings skew.$crossing spec skew ${crossing}_temp_$temp post.log] $first $step
    }
}

test plots-skew-delays {delays in ps come out in ns against code, each corner under its name} -body {
    lassign [run_plots fine_skew [skew_runs skew]] status printed data
    set slow [block $data "code slow_cold"]
    list $status [llength $slow] [lindex $slow 0] [lindex $slow end] [lindex [block $data "code fast_hot"] 1]
} -result {0 32 {0 1.3000} {31 5.3300} {1 0.6700}}

test plots-skew-names-folders {every run folder read is printed} -body {
    lassign [run_plots fine_skew [skew_runs skew_names]] status printed
    regexp -all {plots: read \S+/skew/(typical|slow_cold|fast_hot)/post.log} $printed
} -result 3

test plots-skew-missing-folder {a corner without its run folder fails and names it} -body {
    set runs [skew_runs skew_missing]
    file delete -force [file join $runs skew slow_cold]
    lassign [run_plots fine_skew $runs] status printed data
    list $status [string match "*no run folder */skew/slow_cold*" $printed] $data
} -result {1 1 {}}

test plots-skew-short {a post log with 31 codes fails} -body {
    set runs [skew_runs skew_short]
    skew_log [file join $runs skew typical post.log] 800 90 31
    lassign [run_plots fine_skew $runs] status printed
    list $status [string match {*31 code delays, expected 32*} $printed]
} -result {1 1}

test plots-skew-garbled {a delay that is not a number fails} -body {
    set runs [skew_runs skew_garbled]
    put [file join $runs skew fast_hot post.log] "code  0 delay 812.x ps\n"
    lindex [run_plots fine_skew $runs] 0
} -result 1

test plots-skew-crossings {the crossings of make crossings follow the corners under their names} -body {
    set runs [skew_runs skew_crossings]
    set crossings [file join $runs crossings]
    skew_crossings $crossings
    set output [file join $runs out.dat]
    set status [catch {exec tclsh [file join $::scripts plots.tcl] fine_skew $runs $output $crossings 2>@1} printed]
    set channel [open $output]
    set data [read $channel]
    close $channel
    list $status [regexp -all {(?n)^code } $data] [lindex [block $data "code ss_passives_bcs"] end] \
        [lindex [block $data "code ff_high_cold"] 1]
} -result {0 8 {31 5.1250} {1 0.6700}}

test plots-skew-crossing-missing {a crossing without its run folder fails and names it} -body {
    set runs [skew_runs skew_crossing_missing]
    set status [catch {exec tclsh [file join $::scripts plots.tcl] fine_skew $runs \
        [file join $runs out.dat] [file join $runs crossings] 2>@1} printed]
    list $status [string match "*no single run folder */skew.ff_low_hot/spec/skew/ff_low_hot_temp_\\* (0 found)*" $printed]
} -result {1 1}

test plots-skew-crossing-two-folders {a crossing with two run folders fails} -body {
    set runs [skew_runs skew_crossing_two]
    set crossings [file join $runs crossings]
    skew_crossings $crossings
    skew_log [file join $crossings skew.ss_low_hot spec skew ss_low_hot_temp_0.0 post.log] 1200 120
    set status [catch {exec tclsh [file join $::scripts plots.tcl] fine_skew $runs \
        [file join $runs out.dat] $crossings 2>@1} printed]
    list $status [string match "*no single run folder */skew.ss_low_hot/spec/skew/ss_low_hot_temp_\\* (2 found)*" $printed]
} -result {1 1}

# wake

proc wake_runs {name {values {0.5004 0.5}}} {
    set runs [plot_runs $name]
    foreach corner {typical slow_cold fast_hot} {
        set folder [file join $runs wake $corner]
        file mkdir $folder
        postcase::write [file join $folder wake_cold.raw] [postcase::held_series $values {0.2e-6}]
    }
    return $runs
}

test plots-wake-held {held samples from the release, and their error from the last one} -body {
    lassign [run_plots wake [wake_runs wake]] status printed data
    set held [block $data "# held samples\ntime_us slow_cold error_mv"]
    list $status $held
} -result {0 {{0.40000 500.400 0.4000} {1.40000 500.000 0.0000}}}

test plots-wake-trace {the trace starts at the release and ends settled} -body {
    lassign [run_plots wake [wake_runs wake_trace {0.3 0.5}]] status printed data
    set trace [block $data "time_us typical error_mv"]
    list $status [expr {[lindex $trace 0 0] < 1e-3}] [lindex $trace end 1] [lindex $trace end 2]
} -result {0 1 500.000 0.0000}

test plots-wake-missing-raw {a corner without wake_cold.raw fails and names it} -body {
    set runs [wake_runs wake_missing]
    file delete [file join $runs wake fast_hot wake_cold.raw]
    lassign [run_plots wake $runs] status printed
    list $status [string match "*no wake_cold.raw in */wake/fast_hot*" $printed]
} -result {1 1}

test plots-wake-no-marker {a record without v(released) fails and names the file} -body {
    set runs [wake_runs wake_marker]
    set path [file join $runs wake typical wake_cold.raw]
    rawwriter::write $path {time v(adc) v(seq_hold)} {{0 1e-6 2e-6} {0.3 0.4 0.5} {0 1.2 0}}
    lassign [run_plots wake $runs] status printed
    list $status [string match "*wake/typical/wake_cold.raw: *no vector 'v(released)'*" $printed]
} -result {1 1}

# noise

proc noise_runs {name} {
    set runs [plot_runs $name]
    foreach corner {typical slow_cold fast_hot} scale {1.0 1.5 2.0} {
        set folder [file join $runs noise ${corner}_temp_85]
        set log ""
        foreach term {reset_uv auto_zero_uv isolate_uv amplifier_adc_uv read_uv} value {7 40 9 59 72} {
            append log "$term = [expr {$value * $scale}]\n"
        }
        put [file join $folder run.log] "note: .noise estimate\n$log"
        set post "amplifier and ADC line, largest devices in uV at INT:\n"
        append post [format "  %-28s %6.2f\n" xadc.xp [expr {30 * $scale}]]
        if {$corner ne "slow_cold"} {
            append post [format "  %-28s %6.2f\n" xamp.x2 [expr {6 * $scale}]]
        }
        put [file join $folder post.log] "${post}device_largest_uv = [expr {30 * $scale}]\n"
    }
    return $runs
}

test plots-noise-terms {phase terms and device shares by corner, a device a corner does not list left blank} -body {
    lassign [run_plots noise [noise_runs noise]] status printed data
    list $status [lindex [block $data "term typical slow_cold fast_hot"] 1] \
        [block $data "device typical slow_cold fast_hot"]
} -result {0 {"auto-zero" 40.0 60.0 80.0} {{xadc.xp 30.00 45.00 60.00} {xamp.x2 6.00 - 12.00}}}

test plots-noise-missing-term {a run log without read_uv fails and names it} -body {
    set runs [noise_runs noise_term]
    set path [file join $runs noise fast_hot_temp_85 run.log]
    put $path "reset_uv = 7\nauto_zero_uv = 40\nisolate_uv = 9\namplifier_adc_uv = 59\n"
    lassign [run_plots noise $runs] status printed
    list $status [string match "*fast_hot_temp_85/run.log: 0 lines 'read_uv = '*" $printed]
} -result {1 1}

test plots-noise-garbled {a post log without its device list fails} -body {
    set runs [noise_runs noise_garbled]
    put [file join $runs noise typical_temp_85 post.log] "noise_post: no device spectra\n"
    lassign [run_plots noise $runs] status printed
    list $status [string match {*typical_temp_85/post.log: no device list*} $printed]
} -result {1 1}

# model

proc model_runs {name} {
    set channel [open [file join $::here cases sweep.dat]]
    set sweep [read $channel]
    close $channel
    set runs [plot_runs $name]
    foreach corner {typical slow_cold fast_hot} {
        put [file join $runs model $corner sweep.dat] [string map [list typical $corner] $sweep]
    }
    return $runs
}

test plots-model-sorted {rows come out by skew, transistors before the model} -body {
    lassign [run_plots model [model_runs model]] status printed data
    set rows [block $data "skew_ns fast_hot model_mv"]
    list $status [llength $rows] [lindex $rows 0] [lindex $rows 2] [lindex $rows end]
} -result {0 9 {-1.16 300.0 300.1} {0.84 560.0 560.2} {64.84 304.4 304.5}}

test plots-model-missing {a corner without its model run folder fails and names it} -body {
    set runs [model_runs model_missing]
    file delete -force [file join $runs model typical]
    lassign [run_plots model $runs] status printed data
    list $status [string match "*no run folder */model/typical*" $printed] $data
} -result {1 1 {}}

test plots-model-columns {columns in another order fail} -body {
    set runs [model_runs model_columns]
    put [file join $runs model slow_cold sweep.dat] "# slow_cold\n# coarse fine skew_ns transistor_mv model_mv\n2 0 0.84 560 560\n3 0 2.84 573 573\n"
    lassign [run_plots model $runs] status printed
    list $status [string match {*slow_cold/sweep.dat: columns*} $printed]
} -result {1 1}

test plots-model-short-row {a row with a column missing fails and names its line} -body {
    set runs [model_runs model_row]
    put [file join $runs model typical sweep.dat] "# typical\n2 0 0.84 560.2 560.0\n3 0 2.84 573.4\n"
    lassign [run_plots model $runs] status printed
    list $status [string match {*line 3 has 4 columns, expected 5*} $printed]
} -result {1 1}

test plots-model-wrong-corner {a sweep that names another corner fails} -body {
    set runs [model_runs model_corner]
    file copy -force [file join $runs model typical sweep.dat] [file join $runs model fast_hot sweep.dat]
    lassign [run_plots model $runs] status printed
    list $status [string match {*names corner typical in the folder of fast_hot*} $printed]
} -result {1 1}

removeDirectory plots_scratch
