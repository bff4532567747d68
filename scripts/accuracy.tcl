# The channel deck's first two windows at reltol 1e-3 and 1e-4, side by side,
# compared on the held output. Run once by `make accuracy`, not in CI.

set here [file dirname [file normalize [info script]]]
foreach library {spicedeck rawfile measure held edge_audit} {
    source [file join $here $library.tcl]
}

set fullScale 0.4
set stop 2.6u
set vectors [concat v(adc) v(seq_hold) [edge_audit::vectors]]

if {[catch {
    spicedeck::environment
    set body [spicedeck::body bench/channel.sp]
    if {![regexp -line {^\.option reltol=1e-3$} $body]} {
        error "bench/channel.sp has no line '.option reltol=1e-3'"
    }
    regsub {\.control.*$} $body {} body

    set decks {}
    foreach tolerance {1e-3 1e-4} {
        set caseBody [regsub -line {^\.option reltol=1e-3$} $body ".option reltol=$tolerance"]
        append caseBody "\n.control\nset num_threads=1\nsave $vectors\ntran 1n $stop\n"
        append caseBody "write accuracy_$tolerance.raw $vectors\n.endc\n"
        lappend decks accuracy_$tolerance \
            [spicedeck::compose "isslume channel, first two windows at reltol $tolerance" $caseBody]
    }
    spicedeck::run_all $decks

    set held {}
    set audit {}
    foreach tolerance {1e-3 1e-4} {
        foreach line [edge_audit::bench_run [file join $env(SIGNOFF_DIR) accuracy_$tolerance.raw] \
                [file join $env(SIGNOFF_DIR) accuracy_$tolerance.log]] {
            lappend audit [regsub { = } $line "_[string map {- {}} $tolerance] = "]
        }
        set raw [rawfile::read [file join $env(SIGNOFF_DIR) accuracy_$tolerance.raw]]
        set samples [held::samples $raw v(seq_hold) v(adc) 0.6]
        if {[llength $samples] != 2} {
            error "reltol $tolerance: expected 2 held samples, found [llength $samples]"
        }
        dict set held $tolerance [lmap sample $samples {lindex $sample 1}]
    }
} message]} {
    puts stderr "accuracy: $message"
    exit 1
}

puts [join $audit \n]
set worst 0.0
foreach name {dark lit} coarse [dict get $held 1e-3] fine [dict get $held 1e-4] {
    set difference [expr {100.0 * abs($coarse - $fine) / $fullScale}]
    set worst [expr {max($worst, $difference)}]
    held::figure ${name}_1e3_mv [expr {$coarse * 1e3}] %.4f
    held::figure ${name}_1e4_mv [expr {$fine * 1e3}] %.4f
}
held::figure difference_pct_fs $worst
