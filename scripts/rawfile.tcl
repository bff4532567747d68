namespace eval rawfile {
    namespace export read
}

# Reads the first plot of an ngspice raw file, binary or ASCII, real or complex.
# Returns a dict: plotname, flags, names, data (name -> list). A complex vector
# holds {re im} pairs. Any damage to the file raises an error naming the file.
proc rawfile::read {path} {
    if {![file readable $path]} {
        error "rawfile: cannot read $path"
    }
    set channel [open $path rb]
    set content [::read $channel]
    close $channel
    return [parse $content $path]
}

proc rawfile::parse {content {path "raw data"}} {
    set header [dict create]
    set names {}
    set position 0
    set length [string length $content]
    set section header

    while {$position < $length} {
        set end [string first "\n" $content $position]
        if {$end < 0} {
            error "rawfile: $path ends inside its header"
        }
        set line [string trimright [string range $content $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]

        if {$section eq "variables"} {
            if {[regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name kind]} {
                if {$index != [llength $names]} {
                    error "rawfile: $path lists variable $index out of order"
                }
                lappend names [string tolower $name]
                continue
            }
            set section header
        }

        if {$line in {"Binary:" "Values:"}} {
            set format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {$line eq "Variables:"} {
            set section variables
            continue
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "rawfile: $path has an unreadable header line: $line"
        }
        dict set header [string trim $key] $value
    }

    if {![info exists format]} {
        error "rawfile: $path has no Binary: or Values: section"
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "rawfile: $path has no '$key' line"
        }
    }
    set variables [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $variables] || ![string is integer -strict $points]
            || $variables < 1 || $points < 1} {
        error "rawfile: $path gives no usable variable or point count"
    }
    if {[llength $names] != $variables} {
        error "rawfile: $path names [llength $names] variables but declares $variables"
    }
    set flags [dict get $header Flags]
    set complex [expr {[string first complex $flags] >= 0}]
    set width [expr {$complex ? 2 : 1}]

    if {$format eq "binary"} {
        set needed [expr {$points * $variables * $width * 8}]
        if {$length - $position < $needed} {
            error "rawfile: $path is truncated ([expr {$length - $position}] of $needed data bytes)"
        }
        binary scan $content @${position}q[expr {$points * $variables * $width}] values
    } else {
        set values {}
        set tokens [regexp -all -inline {\S+} [string range $content $position end]]
        set cursor 0
        for {set point 0} {$point < $points} {incr point} {
            set label [lindex $tokens $cursor]
            if {$label ne $point} {
                error "rawfile: $path is truncated or out of step at point $point"
            }
            incr cursor
            for {set variable 0} {$variable < $variables} {incr variable} {
                set token [lindex $tokens $cursor]
                incr cursor
                if {$complex} {
                    set parts [split $token ,]
                } else {
                    set parts [list $token]
                }
                if {[llength $parts] != $width} {
                    error "rawfile: $path has a malformed value '$token' at point $point"
                }
                foreach part $parts {
                    if {![string is double -strict $part]} {
                        error "rawfile: $path has a non-numeric value '$part' at point $point"
                    }
                    lappend values $part
                }
            }
        }
    }

    foreach value $values {
        if {$value != $value} {
            error "rawfile: $path holds NaN"
        }
    }

    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set stride [expr {$variables * $width}]
    for {set variable 0} {$variable < $variables} {incr variable} {
        set column {}
        for {set index [expr {$variable * $width}]} {$index < [llength $values]} {incr index $stride} {
            if {$complex} {
                lappend column [lrange $values $index [expr {$index + 1}]]
            } else {
                lappend column [lindex $values $index]
            }
        }
        dict set data [lindex $names $variable] $column
    }

    if {[lindex $names 0] eq "time"} {
        set previous -Inf
        foreach time [dict get $data time] {
            if {$time < $previous} {
                error "rawfile: $path has time running backwards at $time"
            }
            set previous $time
        }
    }

    return [dict create plotname [dict get $header Plotname] flags $flags \
        names $names data $data]
}

# Column by name, with the error that a missing vector deserves.
proc rawfile::vector {raw name} {
    set name [string tolower $name]
    if {![dict exists $raw data $name]} {
        error "rawfile: no vector '$name' (have: [join [dict get $raw names] {, }])"
    }
    return [dict get $raw data $name]
}
