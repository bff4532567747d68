#!/usr/bin/env tclsh
# tclsh scripts/seq_bench.tcl ?-netlist? ?-vcd FILE? ?-strict?

proc fail {message} {
    puts stderr "seq_bench: $message"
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

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set netlist 0
set strict 0
set plusargs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -netlist {set netlist 1}
        -strict {set strict 1}
        -vcd {
            incr i
            if {$i >= [llength $argv]} {
                fail "-vcd needs a file name"
            }
            lappend plusargs "+vcd=[file normalize [lindex $argv $i]]"
        }
        default {fail "unknown argument [lindex $argv $i]"}
    }
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

set out build/seq
file mkdir $out
if {$netlist} {
    set design build/synth/sequencer.v
    set figure netlist_failures
    set image $out/seq_tb_netlist.vvp
    if {![file exists $design]} {
        fail "missing $design (run the synthesis first)"
    }
    set sources [concat [list $design] [functional_cells $out]]
} else {
    set figure failures
    set image $out/seq_tb.vvp
    set sources [list rtl/sequencer.sv]
}
foreach path [concat $sources [list bench/seq_tb.sv]] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}

# compile and run
file delete $image
run iverilog -g2012 -o $image {*}$sources bench/seq_tb.sv
set output [run vvp -n $image {*}$plusargs]

set count ""
foreach line [split $output \n] {
    if {[regexp {^failures = (\d+)$} $line -> number]} {
        set count $number
    } elseif {$line ne ""} {
        puts $line
    }
}
if {$count eq ""} {
    fail "the bench printed no failures line"
}
puts "$figure = $count"
if {$strict && $count != 0} {
    exit 1
}
