#!/usr/bin/env tclsh
# tclsh scripts/seq_bench.tcl ?-netlist? ?-vcd FILE? ?-strict?

set benchName seq_bench
source [file join [file dirname [file normalize [info script]]] seq_common.tcl]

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
