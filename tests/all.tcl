package require tcltest

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -tmpdir [file join [pwd] build tests] -verbose {}
file mkdir [tcltest::configure -tmpdir]

# listed misses: tests that fail today and stay in
set misses {}
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set failedNames {}
proc tcltest::ReportFailure {name} {}
rename ::tcltest::test ::tcltest::PlainTest
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedNames $name
    }
}

foreach testFile [lsort [glob [file join $here *.test]]] {
    source $testFile
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set unexpected {}
foreach name $failedNames {
    if {$name ni $misses} {
        lappend unexpected $name
    } else {
        puts "listed miss: $name"
    }
}
foreach name $misses {
    if {$name ni $failedNames} {
        puts "listed miss now passes, take it off the list: $name"
        lappend unexpected $name
    }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
