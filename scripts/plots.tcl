set here [file dirname [file normalize [info script]]]
foreach library {rawfile measure held} {
    source [file join $here $library.tcl]
}

namespace eval plots {
    variable corners {typical slow_cold fast_hot}
}

proc plots::folder {runs bench corner} {
    set folder [file join $runs $bench $corner]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return $folder
}

# make crossings runs each crossing at its own temperature, so signoff names
# the folder after the corner and that temperature
proc plots::crossing_folder {crossingRuns crossing} {
    set parent [file join $crossingRuns skew.$crossing spec skew]
    set found [glob -nocomplain -types d -directory $parent ${crossing}_temp_*]
    if {[llength $found] != 1} {
        error "no single run folder $parent/${crossing}_temp_* ([llength $found] found)"
    }
    return [lindex $found 0]
}

# each file read is printed, with its time, to name the run
proc plots::source_file {folder name} {
    set path [file join $folder $name]
    if {![file readable $path]} {
        error "no $name in $folder"
    }
    set written [clock format [file mtime $path] -format {%Y-%m-%d %H:%M}]
    puts "plots: read $path (written $written)"
    return $path
}

proc plots::lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc plots::number {value path what} {
    if {![string is double -strict $value] || $value != $value} {
        error "$path: $what '$value' is not a number"
    }
    return $value
}

# Written under a temporary name and renamed, so a failed run leaves no file,
# and left alone when unchanged, so the plot is not drawn again.
proc plots::write {path text} {
    set text "[string trimright $text \n]\n"
    if {[file exists $path]} {
        set channel [open $path r]
        set old [read $channel]
        close $channel
        if {$old eq $text} {
            return
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

# fine skew: the post script's delay from the fall of IN to the fall of RST_G,
# at the corners and, from the runs of make crossings, at the crossings
proc plots::fine_skew {runs {crossingRuns ""}} {
    variable corners
    set folders {}
    foreach corner $corners {
        lappend folders $corner [folder $runs skew $corner]
    }
    if {$crossingRuns ne ""} {
        foreach crossing {ff_low_hot ss_passives_bcs ff_passives_wcs ff_high_cold ss_low_hot} {
            lappend folders $crossing [crossing_folder $crossingRuns $crossing]
        }
    }
    set text ""
    foreach {name folder} $folders {
        set path [source_file $folder post.log]
        set delays {}
        foreach line [lines $path] {
            if {[regexp {^code\s+(\S+)\s+delay\s+(\S+)\s+ps$} $line -> code delay]} {
                if {$code ne [llength $delays]} {
                    error "$path: code $code out of order, expected [llength $delays]"
                }
                lappend delays [number $delay $path "delay of code $code"]
            }
        }
        if {[llength $delays] != 32} {
            error "$path: [llength $delays] code delays, expected 32"
        }
        append text "# $path\ncode $name\n"
        foreach delay $delays code [lsearch -all $delays *] {
            append text [format "%d %.4f\n" $code [expr {$delay / 1e3}]]
        }
        append text \n\n
    }
    return $text
}

# wake: OUT on the ADC's capacitor from PWRDN release, cold case, against the
# last held sample, which the wake post script takes as settled
proc plots::wake {runs} {
    variable corners
    set text ""
    foreach corner $corners {
        set path [source_file [folder $runs wake $corner] wake_cold.raw]
        if {[catch {
            set raw [rawfile::read $path]
            set times [rawfile::vector $raw time]
            set adc [rawfile::vector $raw v(adc)]
            set releases [measure::crossings $times [rawfile::vector $raw v(released)] 0.6 rise]
            set samples [held::samples $raw v(seq_hold) v(adc) 0.6]
        } message]} {
            error "$path: $message"
        }
        if {[llength $releases] != 1} {
            error "$path: [llength $releases] releases, expected 1"
        }
        set release [lindex $releases 0]
        set held {}
        foreach sample $samples {
            if {[lindex $sample 0] > $release} {
                lappend held $sample
            }
        }
        if {[llength $held] < 2} {
            error "$path: [llength $held] held samples after the release, needs 2 or more"
        }
        set settled [lindex $held end 1]

        append text "# $path\ntime_us $corner error_mv\n"
        foreach time $times value $adc {
            if {$time >= $release} {
                append text [format "%.5f %.3f %.4f\n" [expr {($time - $release) * 1e6}] \
                    [expr {$value * 1e3}] [expr {($value - $settled) * 1e3}]]
            }
        }
        append text \n\n
        append text "# held samples\ntime_us $corner error_mv\n"
        foreach sample $held {
            lassign $sample time value
            append text [format "%.5f %.3f %.4f\n" [expr {($time - $release) * 1e6}] \
                [expr {$value * 1e3}] [expr {($value - $settled) * 1e3}]]
        }
        append text \n\n
    }
    return $text
}

# noise at 85 C: the phase terms the deck prints, and the post script's
# ranked device shares; a device outside a corner's list is left blank
proc plots::noise {runs} {
    variable corners
    set terms {reset_uv reset auto_zero_uv auto-zero isolate_uv isolate
        amplifier_adc_uv {amplifier and ADC} read_uv {read noise}}
    set devices {}
    foreach corner $corners {
        set folder [folder $runs noise ${corner}_temp_85]

        set path [source_file $folder run.log]
        set lines [lines $path]
        dict for {name label} $terms {
            set found [lsearch -all -inline -regexp $lines "^$name = "]
            if {[llength $found] != 1} {
                error "$path: [llength $found] lines '$name = ', expected 1"
            }
            dict set phase $label $corner [number [lindex $found 0 2] $path $name]
        }

        set path [source_file $folder post.log]
        set lines [lines $path]
        if {[lsearch -regexp $lines {^amplifier and ADC line, largest devices in uV at INT:$}] < 0} {
            error "$path: no device list"
        }
        set count 0
        foreach line $lines {
            if {[regexp {^\s+(\S+)\s+(\S+)$} $line -> device value]} {
                dict set shares $device $corner [number $value $path "share of $device"]
                if {$device ni $devices} {
                    lappend devices $device
                }
                incr count
            }
        }
        if {$count == 0} {
            error "$path: no device shares"
        }
    }

    set text "# phase terms, uV rms at INT\nterm $corners\n"
    dict for {label values} $phase {
        append text "\"$label\""
        foreach corner $corners {
            append text " [dict get $values $corner]"
        }
        append text \n
    }
    append text "\n\n# device shares, uV rms at INT\ndevice $corners\n"
    foreach device $devices {
        append text $device
        foreach corner $corners {
            if {[dict exists $shares $device $corner]} {
                append text " [dict get $shares $device $corner]"
            } else {
                append text " -"
            }
        }
        append text \n
    }
    return $text
}

# model against transistors: sweep.dat of the model bench, ordered by skew
proc plots::model {runs} {
    variable corners
    set columns {coarse fine skew_ns model_mv transistor_mv}
    set text ""
    foreach corner $corners {
        set path [source_file [folder $runs model $corner] sweep.dat]
        set named 0
        set rows {}
        set index 0
        foreach line [lines $path] {
            incr index
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            if {[string index $line 0] eq "#"} {
                set words [regexp -all -inline {[A-Za-z0-9_]+} $line]
                if {$corner in $words} {
                    set named 1
                }
                foreach other $corners {
                    if {$other ne $corner && $other in $words} {
                        error "$path: names corner $other in the folder of $corner"
                    }
                }
                set first [lsearch -exact $words coarse]
                if {"skew_ns" in $words && ($first < 0 || [lrange $words $first end] ne $columns)} {
                    error "$path: columns '[string trim $line {# }]', expected '$columns'"
                }
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != [llength $columns]} {
                error "$path: line $index has [llength $fields] columns, expected [llength $columns] ($columns)"
            }
            foreach field $fields column $columns {
                number $field $path "$column on line $index"
            }
            lappend rows $fields
        }
        if {!$named} {
            error "$path: no comment line names the corner $corner"
        }
        if {[llength $rows] < 2} {
            error "$path: [llength $rows] data rows, needs 2 or more"
        }
        append text "# $path\nskew_ns $corner model_mv\n"
        foreach row [lsort -real -index 2 $rows] {
            lassign $row coarse fine skew model transistor
            append text "$skew $transistor $model\n"
        }
        append text \n\n
    }
    return $text
}

# sourced by the tests for its procedures alone
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}

if {[catch {
    if {[llength $argv] != 3 && !([llength $argv] == 4 && [lindex $argv 0] eq "fine_skew")} {
        error "usage: plots.tcl fine_skew|wake|noise|model RUNS OUTPUT, or fine_skew RUNS OUTPUT CROSSINGS"
    }
    lassign $argv figure runs output crossingRuns
    if {$figure ni {fine_skew wake noise model}} {
        error "no figure '$figure' (have fine_skew, wake, noise, model)"
    }
    if {$figure eq "fine_skew"} {
        plots::write $output [plots::fine_skew $runs $crossingRuns]
    } else {
        plots::write $output [plots::$figure $runs]
    }
} message]} {
    puts stderr "plots: $message"
    exit 1
}
