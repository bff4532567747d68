#!/usr/bin/env tclsh
# usage: tclsh scripts/netlist.tcl OUTDIR CELL.sch ...

set outdir [lindex $argv 0]
file mkdir $outdir
file mkdir [file join $env(HOME) .xschem]
set env(PDK) ihp-sg13g2
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

foreach schematic [lrange $argv 1 end] {
    set cell [file rootname [file tail $schematic]]
    set netlist [file join $outdir $cell.spice]
    file delete -force $netlist
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $outdir $schematic 2>@1} log]} {
        puts stderr "netlist: xschem failed on $schematic\n$log"
        exit 1
    }
    if {![file exists $netlist] || ![regexp -line {^\.ends} [read [set f [open $netlist]]]]} {
        puts stderr "netlist: no subcircuit written for $cell"
        exit 1
    }
    close $f
    puts "netlist: $netlist"
}
