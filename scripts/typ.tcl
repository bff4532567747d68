# usage: tclsh scripts/typ.tcl ?-check? SKEW

set checkOnly [expr {[lindex $argv 0] eq "-check"}]
if {$checkOnly} {
    set argv [lrange $argv 1 end]
}
set skew [string trim [lindex $argv 0]]
if {[llength $argv] != 1 || ![regexp {^[0-9]+$} $skew] || [scan $skew %d] > 127} {
    puts stderr "typ: SKEW must be a whole number from 0 to 127 (COARSE, in 2 ns clock periods), got '[join $argv]'"
    exit 2
}
set skew [scan $skew %d]
if {$checkOnly} {
    exit 0
}

# Runs COMMAND, printing the elapsed time every 30 s; returns {status output}.
proc run_with_progress {command} {
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    set ::progress(output) ""
    set ::progress(seconds) 0
    fileevent $pipe readable [list apply {{pipe} {
        append ::progress(output) [read $pipe]
        if {[eof $pipe]} {
            fconfigure $pipe -blocking 1
            set ::progress(status) [expr {[catch {close $pipe}] ? 1 : 0}]
        }
    }} $pipe]
    set ticker [list apply {{self} {
        incr ::progress(seconds) 30
        puts "typ: running, $::progress(seconds) s"
        flush stdout
        set ::progress(after) [after 30000 [list {*}$self $self]]
    }}]
    set ::progress(after) [after 30000 [list {*}$ticker $ticker]]
    vwait ::progress(status)
    after cancel $::progress(after)
    return [list $::progress(status) $::progress(output)]
}

puts "typ: whole channel at typical, COARSE $skew, a dark window and a lit one"
puts "typ: signoff sim signoff/isslume.toml typ --corner typical --at skew=$skew (about 5 CPU minutes)"
flush stdout
set output [run_with_progress [list signoff sim signoff/isslume.toml typ --corner typical --at skew=$skew]]
if {[lindex $output 0] != 0} {
    puts stderr "typ: the whole-channel run failed\n[lindex $output 1]"
    exit 1
}
set output [lindex $output 1]

# signoff sim prints the bench's figures as one line: "typ typical skew=12.0: a=1, b=2"
if {![regexp -line {^typ typical[^:]*: (.*)$} $output -> figures]} {
    puts stderr "typ: no figures in the run's output\n$output"
    exit 1
}
set values [dict create]
foreach pair [split $figures ,] {
    if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
        dict set values $name $value
    }
}
foreach name {dark_out_mv held_out_mv held_int_mv cosim_warnings cosim_windows} {
    if {![dict exists $values $name]} {
        puts stderr "typ: the run printed no $name\n$output"
        exit 1
    }
}

puts "whole channel at typical, COARSE $skew, schematic"
puts [format "held output at OUT       %8.2f mV" [dict get $values held_out_mv]]
puts [format "dark output at OUT       %8.2f mV" [dict get $values dark_out_mv]]
puts [format "held signal at INT       %8.2f mV  ((lit - dark) / 2)" [dict get $values held_int_mv]]
puts [format "d_cosim warnings         %8d     (edge audit passed over %d windows)" \
    [dict get $values cosim_warnings] [dict get $values cosim_windows]]
