namespace eval rawwriter {}

# Writes an ngspice-style raw file of real vectors, binary or ASCII.
proc rawwriter::write {path names columns {format binary}} {
    set points [llength [lindex $columns 0]]
    set header "Title: test case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\t[expr {$index == 0 ? {time} : {voltage}}]\n"
        incr index
    }
    set channel [open $path wb]
    if {$format eq "binary"} {
        puts -nonewline $channel "${header}Binary:\n"
        for {set point 0} {$point < $points} {incr point} {
            foreach column $columns {
                puts -nonewline $channel [binary format q [lindex $column $point]]
            }
        }
    } else {
        puts -nonewline $channel "${header}Values:\n"
        for {set point 0} {$point < $points} {incr point} {
            set first 1
            foreach column $columns {
                if {$first} {
                    puts $channel " $point\t[lindex $column $point]"
                    set first 0
                } else {
                    puts $channel "\t[lindex $column $point]"
                }
            }
            puts $channel ""
        }
    }
    close $channel
}
