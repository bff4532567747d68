#!/usr/bin/env tclsh
# tclsh scripts/seq_reset.tcl ?-netlist? ?-strict?

set benchName seq_reset
source [file join [file dirname [file normalize [info script]]] seq_common.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set netlist 0
set strict 0
foreach argument $argv {
    switch -- $argument {
        -netlist {set netlist 1}
        -strict {set strict 1}
        default {fail "unknown argument $argument"}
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
    set figure netlist_unknown_outputs
    set image $out/seq_reset_tb_netlist.vvp
    if {![file exists $design]} {
        fail "missing $design (run the synthesis first)"
    }
    set sources [concat [list $design] [functional_cells $out]]
} else {
    set figure unknown_outputs
    set image $out/seq_reset_tb.vvp
    set sources [list rtl/sequencer.sv]
}
foreach path [concat $sources [list bench/seq_reset_tb.sv]] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}

# compile and run
file delete $image
run iverilog -g2012 -o $image {*}$sources bench/seq_reset_tb.sv
set output [run vvp -n $image]

set count ""
foreach line [split $output \n] {
    if {[regexp {^unknown_outputs = (\d+)$} $line -> number]} {
        set count $number
    } elseif {$line ne ""} {
        puts $line
    }
}
if {$count eq ""} {
    fail "the reset test printed no unknown_outputs line"
}
puts "$figure = $count"
if {$strict && $count != 0} {
    exit 1
}
