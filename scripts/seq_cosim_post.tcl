set here [file dirname [file normalize [info script]]]
foreach library {rawfile measure held edge_audit} {
    source [file join $here $library.tcl]
}

if {[catch {
    set folder [held::run_folder $argv]
    set audit [edge_audit::bench_run [file join $folder seq_cosim.raw] [file join $folder run.log]]
} message]} {
    puts stderr "seq_cosim_post: $message"
    exit 1
}
puts [join $audit \n]
