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

set count [run_testbench bench/seq_reset_tb.sv unknown_outputs $netlist {}]
if {$strict && $count != 0} {
    exit 1
}
