set here [file dirname [file normalize [info script]]]
foreach library {rawfile measure held edge_audit} {
    source [file join $here $library.tcl]
}

if {[catch {
    set folder [held::run_folder $argv]
    set audit [edge_audit::bench_run [file join $folder typ.raw] [file join $folder run.log]]
    set raw [rawfile::read [file join $folder typ.raw]]
    set samples [held::samples $raw v(seq_hold) v(adc) 0.6]
    if {[llength $samples] != 2} {
        error "expected 2 held samples (dark, lit), found [llength $samples]"
    }
    lassign [lmap sample $samples {lindex $sample 1}] dark lit
} message]} {
    puts stderr "typ_post: $message"
    exit 1
}

puts [join $audit \n]
held::figure dark_out_mv [expr {$dark * 1e3}]
held::figure held_out_mv [expr {$lit * 1e3}]
held::figure held_int_mv [expr {($lit - $dark) / 2 * 1e3}]
