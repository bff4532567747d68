# Helpers of the sequencer's Icarus benches. The sourcing script sets benchName.

proc fail {message} {
    puts stderr "$::benchName: $message"
    exit 1
}

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code in {CHILDSTATUS CHILDKILLED POSIX}} {
            puts $output
            fail "[lindex $args 0] failed"
        }
    }
    return $output
}

# kit cell models for Icarus
# Icarus rejects the specify blocks of the kit's models, so they are dropped
# and the delayed_* nets of the timing checks become the pins themselves.
proc functional_cells {folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    foreach name {sg13g2_stdcell.v sg13g2_udp.v} {
        if {![file exists [file join $models $name]]} {
            fail "missing kit model [file join $models $name]"
        }
    }
    set source [open [file join $models sg13g2_stdcell.v]]
    set cells [file join $folder sg13g2_stdcell_functional.v]
    set target [open $cells w]
    set inside 0
    while {[gets $source line] >= 0} {
        if {[regexp {^\s*specify\M} $line]} {
            set inside 1
        }
        if {!$inside} {
            puts $target [string map {delayed_ {}} $line]
        }
        if {[regexp {^\s*endspecify\M} $line]} {
            set inside 0
        }
    }
    close $source
    close $target
    return [list [file join $models sg13g2_udp.v] $cells]
}
