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
    # The cell's own folder goes first in the library path: xschem's device
    # library has symbols with cell names of ours (delay_line), and the
    # subcircuit header takes its ports from the first symbol found.
    set folder [file dirname [file normalize $schematic]]
    set settings "set top_is_subckt 1; set undo_type memory; set XSCHEM_LIBRARY_PATH $folder:\$XSCHEM_LIBRARY_PATH"
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl $settings \
            -o $outdir $schematic 2>@1} log]} {
        puts stderr "netlist: xschem failed on $schematic\n$log"
        exit 1
    }
    set f [open $netlist]
    set text [read $f]
    close $f
    if {![regexp -line "^\\.subckt $cell " $text] || ![regexp -line {^\.ends} $text]} {
        puts stderr "netlist: no subcircuit $cell written for $schematic"
        exit 1
    }
    puts "netlist: $netlist"
}
