# yosys -c scripts/synth.tcl, from the project's root

package require json

proc fail {message} {
    puts stderr "synth: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cell_spice [file join $kit spice sg13g2_stdcell.spice]
set source rtl/sequencer.sv
foreach path [list $liberty $cell_spice $source] {
    if {![file exists $path]} {
        fail "missing input $path"
    }
}
set ::env(TMPDIR) /tmp
set out build/synth
file mkdir $out

# clock nets
# CLK, clk_run (prescaler), clk_edges (output registers, in ticks with an
# edge) and clk_sync (release synchroniser, stopped while running) carry
# 500 MHz edges. clk_slow runs at 125 MHz and the gates below it slower.
set full_rate_clocks {CLK clk_run clk_sync clk_edges}
set slow_clocks {clk_slow clk_upper clk_load clk_target}
set full_rate_limit 10

# mapping
yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS $source
yosys hierarchy -check -top sequencer
yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys abc -D 2000 -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean
yosys check -assert
yosys tee -o $out/stat.txt stat -liberty $liberty

yosys write_verilog -noattr -noexpr -nohex -nodec $out/sequencer.v
yosys write_json $out/sequencer.json

# netlist as read back
set channel [open $out/sequencer.json]
set design [json::json2dict [read $channel]]
close $channel
set module [dict get $design modules sequencer]

set bit_name [dict create]
set label_bit [dict create]
proc name_rank {a b} {
    global port_names
    set key_a [list [expr {$a ni $port_names}] [expr {![string match clk_* $a]}] \
        [string match *.* $a] [string length $a] $a]
    set key_b [list [expr {$b ni $port_names}] [expr {![string match clk_* $b]}] \
        [string match *.* $b] [string length $b] $b]
    if {$key_a eq $key_b} {
        return 0
    }
    return [expr {[lsort -dictionary [list $key_a $key_b]] eq [list $key_a $key_b] ? -1 : 1}]
}

# ports first, then clock names, top-level names and the shortest
# SPICE node names ignore case, so an internal name that meets another in
# lower case (coarse against COARSE) takes a suffix.
set port_names [dict keys [dict get $module ports]]
set netnames [dict get $module netnames]
foreach name [lsort -command name_rank [dict keys $netnames]] {
    set net [dict get $netnames $name]
    if {[dict exists $net hide_name] && [dict get $net hide_name]} {
        continue
    }
    set bits [dict get $net bits]
    set width [llength $bits]
    for {set i 0} {$i < $width} {incr i} {
        set bit [lindex $bits $i]
        if {![string is integer $bit] || [dict exists $bit_name $bit]} {
            continue
        }
        set label [regsub -all {[^A-Za-z0-9_]} [expr {$width == 1 ? $name : "$name$i"}] _]
        set base $label
        for {set suffix 1} {[dict exists $label_bit [string tolower $label]]} {incr suffix} {
            set label ${base}_$suffix
        }
        dict set label_bit [string tolower $label] $bit
        dict set bit_name $bit $label
    }
}

proc node {bit} {
    global bit_name label_bit
    switch -- $bit {
        0 {return VSS}
        1 {return VDDL}
        x - z {fail "undriven or unknown bit in the netlist"}
    }
    if {[dict exists $bit_name $bit]} {
        return [dict get $bit_name $bit]
    }
    if {[dict exists $label_bit n$bit]} {
        fail "net n$bit is named twice"
    }
    return "n$bit"
}

# cell and flip-flop counts
set cells [dict get $module cells]
set cell_count [dict size $cells]
set flops_on [dict create]
set flop_count 0
set gate_count 0
set latch_count 0
dict for {instance cell} $cells {
    set type [dict get $cell type]
    if {[regexp {^sg13g2_s?df} $type]} {
        incr flop_count
        set clock [node [lindex [dict get $cell connections CLK] 0]]
        dict incr flops_on $clock
    } elseif {[regexp {^sg13g2_s?lgcp} $type]} {
        incr gate_count
    } elseif {[regexp {^sg13g2_dl[hl]} $type]} {
        incr latch_count
    }
}

set full_rate 0
dict for {clock count} $flops_on {
    puts "flip-flops on $clock: $count"
    if {$clock in $full_rate_clocks} {
        incr full_rate $count
    } elseif {$clock ni $slow_clocks} {
        fail "$count flip-flops on clock net $clock, which is neither a full-rate nor a prescaled clock"
    }
}
puts "cells = $cell_count"
puts "flip_flops = $flop_count"
puts "clock_gates = $gate_count"
puts "full_rate_flip_flops = $full_rate"
if {$latch_count > 0} {
    fail "$latch_count latches outside the clock gates"
}
if {$full_rate > $full_rate_limit} {
    fail "$full_rate flip-flops on the full-rate clock, more than $full_rate_limit"
}

# SPICE netlist
# write_spice leaves out the supply pins, so the instance lines are written
# here with the pin order of the kit's own subcircuits.
set pin_order [dict create]
set channel [open $cell_spice]
while {[gets $channel line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        dict set pin_order $name $pins
    }
}
close $channel

set ports {}
set port_bits [dict get $module ports]
foreach name {CLK PARK_N COARSE FINE_IN LASER RST AZ GATE ISO HOLD FINE READY} {
    if {![dict exists $port_bits $name]} {
        fail "port $name is missing from the netlist"
    }
    set bits [dict get $port_bits $name bits]
    set width [llength $bits]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set bit [lindex $bits $i]
        set pin [expr {$width == 1 ? $name : "$name$i"}]
        if {[node $bit] ne $pin} {
            fail "port bit $pin shares its net with [node $bit]"
        }
        lappend ports $pin
    }
}

set lines [list "* sequencer, mapped to sg13g2_stdcell at typical" \
    ".subckt sequencer_gates [join $ports] VDDL VSS"]
foreach instance [lsort -dictionary [dict keys $cells]] {
    set cell [dict get $cells $instance]
    set type [dict get $cell type]
    if {![dict exists $pin_order $type]} {
        fail "cell $type has no subcircuit in the kit's SPICE"
    }
    set connections [dict get $cell connections]
    set nodes {}
    foreach pin [dict get $pin_order $type] {
        switch -- $pin {
            VDD {lappend nodes VDDL}
            VSS {lappend nodes VSS}
            default {
                if {![dict exists $connections $pin]} {
                    fail "pin $pin of $instance ($type) is not connected"
                }
                lappend nodes [node [lindex [dict get $connections $pin] 0]]
            }
        }
    }
    if {[regexp {^\$.*\$(\d+)$} $instance -> number]} {
        set label "g$number"
    } else {
        set label [regsub -all {[^A-Za-z0-9_]} $instance _]
    }
    if {[info exists instance_seen([string tolower $label])]} {
        fail "two instances map to the SPICE name x$label"
    }
    set instance_seen([string tolower $label]) 1
    lappend lines "x$label [join $nodes] $type"
}
lappend lines ".ends sequencer_gates"

set channel [open $out/sequencer.spice w]
puts $channel [join $lines \n]
close $channel
puts "wrote $out/sequencer.v and $out/sequencer.spice"
