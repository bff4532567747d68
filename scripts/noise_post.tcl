set here [file dirname [file normalize [info script]]]
foreach library {rawfile held} {
    source [file join $here $library.tcl]
}

# Each MOS device's share of the amplifier and ADC line, in uV at INT: its
# output spectrum weighted like the line, integrated by trapezoids over the
# frequency grid, and halved from the ADC's sample to INT.
proc device_shares {raw} {
    set frequency [rawfile::vector $raw frequency]
    set weight [rawfile::vector $raw weight]
    set shares {}
    foreach name [dict get $raw names] {
        if {![regexp {^onoise_n\.(.+)\.nsg13_[a-z]+_[np]mos$} $name -> device]} {
            continue
        }
        set density [rawfile::vector $raw $name]
        set sum 0.0
        for {set i 1} {$i < [llength $frequency]} {incr i} {
            set j [expr {$i - 1}]
            set a [expr {[lindex $weight $j] * [lindex $density $j] ** 2}]
            set b [expr {[lindex $weight $i] * [lindex $density $i] ** 2}]
            set sum [expr {$sum + ($a + $b) / 2 * ([lindex $frequency $i] - [lindex $frequency $j])}]
        }
        lappend shares [list $device [expr {sqrt($sum / 4) * 1e6}]]
    }
    if {[llength $shares] == 0} {
        error "no device spectra in the noise raw file"
    }
    return [lsort -real -decreasing -index 1 $shares]
}

if {[catch {
    set folder [held::run_folder $argv]
    set shares [device_shares [rawfile::read [file join $folder noise_amp.raw]]]
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}

puts "amplifier and ADC line, largest devices in uV at INT:"
foreach share [lrange $shares 0 7] {
    puts [format "  %-28s %6.2f" {*}$share]
}
held::figure device_largest_uv [lindex $shares 0 1]
