set here [file dirname [file normalize [info script]]]
foreach library {rawfile measure held edge_audit} {
    source [file join $here $library.tcl]
}

set coarseStep 16e-9
set lifetime 15e-9

if {[catch {
    set folder [held::run_folder $argv]
    set audit [edge_audit::bench_run [file join $folder channel.raw] [file join $folder run.log]]
    set raw [rawfile::read [file join $folder channel.raw]]
    set samples [held::samples $raw v(seq_hold) v(adc) 0.6]
    if {[llength $samples] != 3} {
        error "expected 3 held samples (dark, COARSE 8, COARSE 16), found [llength $samples]"
    }
    lassign [lmap sample $samples {lindex $sample 1}] dark early late
    set tau [measure::two_point_tau [expr {$early - $dark}] [expr {$late - $dark}] $coarseStep]
} message]} {
    puts stderr "channel_post: $message"
    exit 1
}

puts [join $audit \n]
held::figure dark_mv [expr {$dark * 1e3}]
held::figure held_mv [expr {$early * 1e3}]
held::figure held_late_mv [expr {$late * 1e3}]
held::figure tau_ns [expr {$tau * 1e9}]
held::figure lifetime_err_pct [expr {100.0 * abs($tau - $lifetime) / $lifetime}]
