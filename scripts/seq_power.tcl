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
set netlist build/synth/sequencer.v
set vcd build/seq/seq_power.vcd
set scope seq_tb/dut
set supply 1.2
set period 2.0
set cycles 1000
foreach path [list $liberty $netlist $vcd] {
    if {![file exists $path]} {
        fail "missing input $path"
    }
}

# recorded interval
# The bench records from mid-cycle to mid-cycle over two whole windows. The
# interval must hold no park, wake or reset, so run and READY stay high.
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
        {^\$var \S+ 1 (\S+) (run|READY) \$end} {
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
    fail "run and READY are not both in scope $scope of $vcd"
}
regsub -all {\$end|\s} $timescale {} timescale
if {$timescale ne "1ps"} {
    fail "unexpected timescale '$timescale' in $vcd"
}
if {$first eq "" || $last - $first != round($cycles * $period * 1000)} {
    fail "$vcd does not span exactly $cycles cycles"
}

# design and clock
read_liberty $liberty
read_verilog $netlist
link_design sequencer
create_clock -name clk -period $period [get_ports CLK]

# wire capacitance
# The netlist is not placed, so every net, clock nets included, gets the
# kit's own wire-load model, picked from its area table by the cell area.
# No clock buffers are added, because the largest clock net has 13 loads
# and its clock gate drives it alone.
set area 0.0
foreach instance [get_cells *] {
    set area [expr {$area + [get_property [get_property $instance liberty_cell] area]}]
}

set channel [open $liberty]
set text [read $channel]
close $channel
set model ""
foreach {- low high name} [regexp -all -inline \
        {wire_load_from_area\s*\(\s*([0-9.e+]+)\s*,\s*([0-9.e+]+)\s*,\s*"?(\w+)"?\s*\)} $text] {
    if {$area >= $low && $area < $high} {
        set model $name
    }
}
if {$model eq ""} {
    fail "no wire-load model for $area um2 in $liberty"
}
if {![regexp "wire_load \\(\"?$model\"?\\) \\{(\[^\}\]*)\\}" $text -> body]} {
    fail "wire-load model $model is not in $liberty"
}
regexp {capacitance\s*:\s*([0-9.e+-]+)} $body -> cap_per_um
regexp {slope\s*:\s*([0-9.e+-]+)} $body -> slope
set lengths [regexp -all -inline {fanout_length\s*\(\s*(\d+)\s*,\s*([0-9.e+-]+)\s*\)} $body]
set points {}
foreach {- fanout length} $lengths {
    lappend points $fanout $length
}

proc wire_length {fanout} {
    global points slope
    set previous_fanout 0
    set previous_length 0.0
    foreach {point length} $points {
        if {$fanout <= $point} {
            return [expr {$previous_length + ($length - $previous_length)
                          * ($fanout - $previous_fanout) / double($point - $previous_fanout)}]
        }
        set previous_fanout $point
        set previous_length $length
    }
    return [expr {$previous_length + $slope * ($fanout - $previous_fanout)}]
}

set_wire_load_mode top
set_wire_load_model -name $model
puts [format "note: wire capacitance from the kit's wire-load model %s (%.0f um2 of cells, %.2f fF/um)" \
    $model $area [expr {$cap_per_um * 1000}]]
foreach net {CLK clk_sync clk_run clk_edges clk_slow clk_upper clk_load clk_target} {
    set found [get_nets -quiet $net]
    if {$found eq ""} {
        fail "clock net $net is not in $netlist"
    }
    set loads [llength [get_pins -of_objects $found -filter "direction==input"]]
    puts [format "note: clock net %s has %d loads and an estimated %.1f fF of wire" \
        $net $loads [expr {[wire_length $loads] * $cap_per_um * 1000}]]
}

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
