# Helpers of the sequencer's Icarus benches. The sourcing script sets benchName.

proc fail {message} {
    puts stderr "$::benchName: $message"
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

# Compiles TESTBENCH and the MODELS files with the RTL, or with the
# synthesised netlist and the kit's cells, runs it, and prints its count line
# under the figure's name: FIGURE on the RTL, netlist_FIGURE on the netlist.
# Returns the count.
proc run_testbench {testbench figure netlist plusargs {models {}}} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }

    set out build/seq
    file mkdir $out
    set stem [file rootname [file tail $testbench]]
    if {$netlist} {
        set design build/synth/sequencer.v
        set name netlist_$figure
        set image $out/${stem}_netlist.vvp
        if {![file exists $design]} {
            fail "missing $design (run the synthesis first)"
        }
        set sources [concat [list $design] [functional_cells $out]]
    } else {
        set name $figure
        set image $out/$stem.vvp
        set sources [list rtl/sequencer.sv]
    }
    lappend sources {*}$models
    foreach path [concat $sources [list $testbench]] {
        if {![file exists $path]} {
            fail "missing $path"
        }
    }

    # compile and run
    file delete $image
    run iverilog -g2012 -s $stem -o $image {*}$sources $testbench
    set output [run vvp -n $image {*}$plusargs]

    set count ""
    foreach line [split $output \n] {
        if {[regexp "^$figure = (\\d+)\$" $line -> number]} {
            set count $number
        } elseif {$line ne ""} {
            puts $line
        }
    }
    if {$count eq ""} {
        fail "$testbench printed no $figure line"
    }
    puts "$name = $count"
    return $count
}
