namespace eval held {}

# The ADC's sample at each fall of HOLD: a list of {time volts}.
# The capacitor is read 1 ns after HOLD crosses LEVEL, once the switch is open
# and its charge injection has landed. At the crossing itself the switch is
# half off, and the reading depends on where the crossing falls in the glitch.
proc held::samples {raw hold out level} {
    set times [rawfile::vector $raw time]
    set holdValues [rawfile::vector $raw $hold]
    set outValues [rawfile::vector $raw $out]
    set result {}
    foreach instant [measure::crossings $times $holdValues $level fall] {
        lappend result [list $instant [measure::at $times $outValues [expr {$instant + 1e-9}]]]
    }
    return $result
}

# Run folder of a signoff bench, or the folder given on the command line.
proc held::run_folder {argv} {
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "no run folder: set SIGNOFF_DIR or name the folder"
}

proc held::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
