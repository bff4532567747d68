set here [file dirname [file normalize [info script]]]
foreach library {rawfile measure held} {
    source [file join $here $library.tcl]
}

# 0.1 % of the 400 mV output full scale
set tolerance 0.4e-3

# Each rise of v(released) starts a case. The last sample before the next
# release is taken as settled, and the wake time runs to the first sample from
# which every later one stays within tolerance of it.
proc wake_times {raw tolerance} {
    set times [rawfile::vector $raw time]
    set releases [measure::crossings $times [rawfile::vector $raw v(released)] 0.6 rise]
    if {[llength $releases] == 0} {
        error "no release found"
    }
    set samples [held::samples $raw v(seq_hold) v(adc) 0.6]
    set result {}
    foreach release $releases next [concat [lrange $releases 1 end] Inf] {
        set segment {}
        foreach sample $samples {
            lassign $sample instant value
            if {$instant > $release && $instant < $next} {
                lappend segment $sample
            }
        }
        if {[llength $segment] < 2} {
            error "release at $release has [llength $segment] samples, needs 2 or more"
        }
        set settled [lindex $segment end 1]
        set first ""
        foreach sample [lreverse $segment] {
            if {abs([lindex $sample 1] - $settled) > $tolerance} {
                break
            }
            set first [lindex $sample 0]
        }
        lappend result [expr {$first - $release}] [expr {[lindex $segment 0 1] - $settled}]
    }
    return $result
}

if {[catch {
    set folder [held::run_folder $argv]
    set files [lsort [glob -nocomplain -directory $folder wake_*.raw]]
    if {[llength $files] == 0} {
        error "no wake_*.raw in $folder"
    }
    set worst {}
    foreach path $files {
        set name [string range [file rootname [file tail $path]] 5 end]
        set index 0
        foreach {wake firstError} [wake_times [rawfile::read $path] $tolerance] {
            lappend worst $wake
            lappend report [list ${name}_[incr index] $wake $firstError]
        }
    }

    # a dark window after an overload, against the dark window that follows it
    set samples [held::samples [rawfile::read [file join $folder overload.raw]] v(seq_hold) v(adc) 0.6]
    if {[llength $samples] != 3} {
        error "overload.raw has [llength $samples] samples, expected 3 (overload, dark, dark)"
    }
    set residue [expr {[lindex $samples 1 1] - [lindex $samples 2 1]}]
} message]} {
    puts stderr "wake_post: $message"
    exit 1
}

foreach entry $report {
    lassign $entry name wake firstError
    held::figure wake_${name}_us [expr {$wake * 1e6}]
    held::figure first_error_${name}_mv [expr {$firstError * 1e3}]
}
held::figure overload_residue_mv [expr {$residue * 1e3}]
held::figure wake_us [expr {[measure::worst max $worst] * 1e6}]
