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

set count [run_testbench bench/seq_tb.sv failures $netlist $plusargs [list model/isslume.sv]]
if {$strict && $count != 0} {
    exit 1
}
