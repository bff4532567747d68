# sta -no_init -no_splash -exit scripts/seq_power.tcl, from the project's root

proc fail {message} {
    puts stderr "seq_power: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]
set routed build/flow/results/ihp-sg13g2/sequencer/base
set netlist $routed/6_final.v
set parasitics $routed/6_final.spef
set vcd build/seq/seq_power.vcd
set scope seq_tb/dut
set supply 1.2
set period 2.0
set cycles 1000
foreach path [list $liberty $netlist $parasitics $vcd] {
    if {![file exists $path]} {
        fail "missing input $path"
    }
}

# recorded interval
# The bench records from mid-cycle to mid-cycle over two whole windows. The
# interval must hold no park, wake or reset, so PARK_N and READY stay high.
# READY stands for the internal run, which the routed netlist renames,
# because run low clears READY at once.
set channel [open $vcd]
set scopes {}
set watched [dict create]
set first ""
set last ""
set timescale ""
set in_timescale 0
while {[gets $channel line] >= 0} {
    if {$in_timescale} {
        append timescale [string trim $line]
        if {[string match *\$end* $timescale]} {
            set in_timescale 0
        }
        continue
    }
    switch -regexp -matchvar match -- $line {
        {^\$timescale(.*)$} {
            set timescale [lindex $match 1]
            set in_timescale [expr {![string match *\$end* $timescale]}]
        }
        {^\$scope \S+ (\S+)} {lappend scopes [lindex $match 1]}
        {^\$upscope} {set scopes [lrange $scopes 0 end-1]}
        {^\$var \S+ 1 (\S+) (PARK_N|READY) \$end} {
            if {[join $scopes /] eq $scope} {
                dict set watched [lindex $match 1] [lindex $match 2]
            }
        }
        {^#(\d+)} {
            set last [lindex $match 1]
            if {$first eq ""} {
                set first $last
            }
        }
        {^([01xz])(\S+)$} {
            set id [lindex $match 2]
            if {[dict exists $watched $id] && [lindex $match 1] ne "1"} {
                fail "[dict get $watched $id] is [lindex $match 1] at [expr {$last}] in $vcd"
            }
        }
    }
}
close $channel
if {[dict size $watched] != 2} {
    fail "PARK_N and READY are not both in scope $scope of $vcd"
}
regsub -all {\$end|\s} $timescale {} timescale
if {$timescale ne "1ps"} {
    fail "unexpected timescale '$timescale' in $vcd"
}
if {$first eq "" || $last - $first != round($cycles * $period * 1000)} {
    fail "$vcd does not span exactly $cycles cycles"
}

# routed design, clock and parasitics
read_liberty $liberty
read_verilog $netlist
link_design sequencer
create_clock -name clk -period $period [get_ports CLK]
set_propagated_clock [all_clocks]
read_spef $parasitics


# Every driver with a load must have its extracted net. The tree builder's
# dummy loads drive nothing, so they have no net of their own.
set report build/seq/seq_power_parasitics.txt
report_parasitic_annotation -report_unannotated > $report
set channel [open $report]
set annotation [split [read $channel] \n]
close $channel
set listed 0
set unannotated {}
foreach line $annotation {
    if {[regexp {^Found (\d+) unannotated drivers\.$} $line -> count]} {
        set listed 1
    } elseif {[regexp {^Found \d+ partially unannotated drivers\.$} $line]} {
        set listed 2
    } elseif {$listed == 1 && [regexp {^\s+(\S+)$} $line -> name]} {
        set pin [get_pins -quiet $name]
        if {$pin eq "" || [get_nets -quiet -of_objects $pin] ni {"" NULL}} {
            lappend unannotated $name
        }
    }
}
if {$listed != 2} {
    fail "unreadable parasitic annotation report $report"
}
if {[llength $unannotated] > 0} {
    fail "[llength $unannotated] loaded drivers have no parasitics in $parasitics: [join $unannotated]"
}
if {![regexp -line {^Found 0 partially unannotated drivers\.$} [join $annotation \n]]} {
    fail "partly extracted nets in $parasitics, see $report"
}

set clock_buffers [get_cells -quiet clkbuf_*]
puts [format "note: routed netlist of %d cells, %d of them clock tree buffers, with the flow's extracted parasitics" \
    [llength [get_cells *]] [llength $clock_buffers]]

# activity
read_vcd -scope $scope $vcd
set report build/seq/seq_power_activity.txt
report_activity_annotation > $report
set channel [open $report]
set annotation [read $channel]
close $channel
if {![regexp -line {^vcd\s+(\d+)} $annotation -> annotated] || $annotated == 0} {
    fail "no activity was read from $vcd"
}
if {[regexp -line {^unannotated\s+(\d+)} $annotation -> missing] && $missing > 0} {
    fail "$missing pins have no activity from $vcd"
}

# power
set power [sta::design_power [sta::cmd_scene]]
if {[llength $power] < 4} {
    fail "OpenSTA returned no design power"
}
report_power
set total [lindex $power 3]
puts [format "seq_power_uw = %.1f" [expr {$total * 1e6}]]
puts [format "seq_current_ua = %.1f" [expr {$total * 1e6 / $supply}]]
