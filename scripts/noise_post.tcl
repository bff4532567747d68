set here [file dirname [file normalize [info script]]]
foreach library {rawfile held} {
    source [file join $here $library.tcl]
}

# SPICE number with a scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "unreadable number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# MOS devices of one subcircuit: name -> {drain gate source bulk model length}
proc mos_devices {path cell} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set words [string tolower $line]
        if {[regexp "^\\.subckt $cell\\s" $words]} {
            set inside 1
        } elseif {$inside && [string match .ends* $words]} {
            break
        } elseif {$inside && [regexp {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+mos)\s} $words]} {
            lassign $words name drain gate source bulk model
            if {![regexp {\sl=(\S+)} $words -> length]} {
                error "$path: $name has no length"
            }
            dict set devices $name [list $drain $gate $source $bulk $model [spice_number $length]]
        }
    }
    if {!$inside} {
        error "$path has no subcircuit $cell"
    }
    return $devices
}

# Schematic name of each simulated amplifier device. An extracted device is
# matched on its model, length, gate, bulk and the pair of its other two nets,
# since the extraction numbers devices and splits fingers.
proc schematic_names {simulated schematic} {
    set byKey {}
    dict for {name terminals} $schematic {
        lassign $terminals drain gate source bulk model length
        set key [list $model [format %.4g $length] $gate $bulk [lsort [list $drain $source]]]
        dict lappend byKey $key [string range $name 1 end]
    }
    set names {}
    dict for {name terminals} $simulated {
        if {[dict exists $schematic $name]} {
            dict set names $name [string range $name 1 end]
            continue
        }
        lassign $terminals drain gate source bulk model length
        set key [list $model [format %.4g $length] $gate $bulk [lsort [list $drain $source]]]
        if {![dict exists $byKey $key]} {
            error "device $name ($drain $gate $source $bulk $model) matches no schematic device"
        }
        set matches [lsort -dictionary [dict get $byKey $key]]
        set bases [lsort -unique [lmap match $matches {regsub {\[\d+\]$} $match {}}]]
        dict set names $name [expr {[llength $bases] == 1 ? [lindex $bases 0] : [join $matches /]}]
    }
    return $names
}

# Each MOS device's share of the amplifier and ADC line, in uV at INT: its
# output spectrum weighted like the line, integrated by trapezoids over the
# frequency grid, and halved from the ADC's sample to INT. Amplifier devices
# take their schematic names, and the fingers of one device add in power.
proc device_shares {raw names} {
    set frequency [rawfile::vector $raw frequency]
    set weight [rawfile::vector $raw weight]
    set powers {}
    foreach name [dict get $raw names] {
        if {![regexp {^onoise_n\.(.+)\.nsg13_[a-z]+_[np]mos$} $name -> device]} {
            continue
        }
        if {[regexp {^xamp\.([^.]+)$} $device -> inner]} {
            if {![dict exists $names $inner]} {
                error "amplifier device $inner is not in the simulated netlist"
            }
            set device [string toupper [dict get $names $inner]]
        } elseif {[regexp {^x([^.]+)\.(.+)$} $device -> block inner]} {
            set device "[string toupper $block].[string toupper $inner]"
        }
        set density [rawfile::vector $raw $name]
        set sum 0.0
        for {set i 1} {$i < [llength $frequency]} {incr i} {
            set j [expr {$i - 1}]
            set a [expr {[lindex $weight $j] * [lindex $density $j] ** 2}]
            set b [expr {[lindex $weight $i] * [lindex $density $i] ** 2}]
            set sum [expr {$sum + ($a + $b) / 2 * ([lindex $frequency $i] - [lindex $frequency $j])}]
        }
        set before [expr {[dict exists $powers $device] ? [dict get $powers $device] : 0.0}]
        dict set powers $device [expr {$before + $sum / 4}]
    }
    if {[dict size $powers] == 0} {
        error "no device spectra in the noise raw file"
    }
    set shares [lmap {device power} $powers {list $device [expr {sqrt($power) * 1e6}]}]
    return [lsort -real -decreasing -index 1 $shares]
}

if {[catch {
    set folder [held::run_folder [lrange $argv 0 0]]
    set schematic [file join $here .. build design amplifier.spice]
    if {[llength $argv] > 1} {
        set schematic [lindex $argv 1]
    }
    set names [schematic_names [mos_devices [file join $folder cells.spice] amplifier] \
        [mos_devices $schematic amplifier]]
    set shares [device_shares [rawfile::read [file join $folder noise_amp.raw]] $names]
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}

puts "amplifier and ADC line, largest devices in uV at INT:"
foreach share [lrange $shares 0 7] {
    puts [format "  %-28s %6.2f" {*}$share]
}
held::figure device_largest_uv [lindex $shares 0 1]
