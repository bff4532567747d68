# Wake-up bench: bench/wake.sp in three ngspice processes, one a case, run side
# by side, then the wake post script on their records. Run by signoff as a
# command bench.

set here [file dirname [file normalize [info script]]]
foreach library {spicedeck rawfile measure edge_audit} {
    source [file join $here $library.tcl]
}

proc fail {message} {
    puts stderr "wake: $message"
    exit 1
}

set cases {
    cold     {cold=1 overload=0} 2.95u wake_cold.raw {v(adc) v(seq_hold) v(released)}
    pwrdn    {cold=0 overload=0} 4.2u wake_pwrdn.raw {v(adc) v(seq_hold) v(released)}
    overload {cold=0 overload=1} 3.7u overload.raw {v(adc) v(seq_hold)}
}

if {[catch {
    spicedeck::environment
    set body [spicedeck::body bench/wake.sp]
    if {![regexp -line {^\.param cold=1 overload=0$} $body]} {
        error "bench/wake.sp has no line '.param cold=1 overload=0' to set per case"
    }
    set decks {}
    foreach {name parameters stop record vectors} $cases {
        set caseBody [regsub -line {^\.param cold=1 overload=0$} $body ".param $parameters"]
        if {$name eq "cold"} {
            # after a long power-down the logic rail and the summing node
            # have leaked to ground
            append caseBody "\n.ic v(vddl)=0 v(xdut.xamp.sum)=0\n"
        }
        set vectors [concat $vectors [edge_audit::vectors]]
        append caseBody "\n.control\nset num_threads=1\nsave $vectors\ntran 1n $stop\nwrite $record $vectors\nrusage everything\n.endc\n"
        lappend decks wake_$name [spicedeck::compose "isslume wake-up, case $name" $caseBody]
    }
    spicedeck::run_all $decks
    set audit {}
    foreach {name parameters stop record vectors} $cases {
        foreach line [edge_audit::bench_run [file join $env(SIGNOFF_DIR) $record] \
                [file join $env(SIGNOFF_DIR) wake_$name.log]] {
            lappend audit [regsub { = } $line "_$name = "]
        }
    }
    set output [exec tclsh [file join $here wake_post.tcl] $env(SIGNOFF_DIR) 2>@1]
} message]} {
    fail $message
}
puts [join $audit \n]
puts $output
