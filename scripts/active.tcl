# Active current of the whole macro: the analog blocks and the sequencer's
# output stages from a transistor run of two whole windows, the sequencer's
# logic from OpenSTA on its routed netlist.
# Run by signoff as a command bench, from the project's root.

set here [file dirname [file normalize [info script]]]
foreach library {spicedeck rawfile measure edge_audit} {
    source [file join $here $library.tcl]
}

proc fail {message} {
    puts stderr "active: $message"
    exit 1
}

if {[catch {
    spicedeck::environment

    # sequencer logic
    if {[catch {exec make --no-print-directory -s seq-power 2>@1} output]} {
        error "OpenSTA power run failed\n$output"
    }
    if {![regexp -line {^seq_current_ua = (\S+)$} $output -> sequencerUa]} {
        error "no seq_current_ua in the OpenSTA run\n$output"
    }

    # analog blocks and output stages, two whole lit windows after the wake count
    set body [spicedeck::body bench/active.sp]
    set log [spicedeck::run active [spicedeck::compose "isslume active current" $body]]
    set audit [edge_audit::bench_run [file join $env(SIGNOFF_DIR) active.raw] \
        [file join $env(SIGNOFF_DIR) active.log]]
    foreach name {window_start window_end analog_vdda_ua analog_vddd_ua analog_iref_ua} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no $name in the transistor run, see active.log"
        }
        set figure($name) $value
    }
} message]} {
    fail $message
}

puts [join $audit \n]
set analogUa [expr {$figure(analog_vdda_ua) + $figure(analog_vddd_ua) + $figure(analog_iref_ua)}]
foreach name {analog_vdda_ua analog_vddd_ua analog_iref_ua} {
    puts [format "%s = %.2f" $name $figure($name)]
}
puts [format "sequencer_ua = %.2f" $sequencerUa]
puts "note: the sequencer's logic is OpenSTA's figure for the routed netlist, with the flow's extracted parasitics and the activity of two windows simulated on that netlist"
puts [format "idd_ma = %.4f" [expr {($analogUa + $sequencerUa) * 1e-3}]]
