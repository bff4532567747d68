namespace eval measure {}

# Interpolated times at which VALUES cross LEVEL in the direction EDGE (rise or fall).
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not '$edge'"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: need two or more matching samples"
    }
    set result {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set below [expr {$previousValue < $level}]
        set above [expr {$value >= $level}]
        if {($edge eq "rise" && $below && $above)
                || ($edge eq "fall" && !$below && !$above)} {
            set fraction [expr {($level - $previousValue) / double($value - $previousValue)}]
            lappend result [expr {$previousTime + $fraction * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $result
}

# Pairs each start with the first end after it. An end ahead of its start, a
# second end before the next start, or unequal counts are errors: they mean a
# reversed or missing edge, never a delay.
proc measure::pair_delays {starts ends} {
    if {[llength $starts] == 0} {
        error "measure: no start edges"
    }
    if {[llength $starts] != [llength $ends]} {
        error "measure: [llength $starts] start edges but [llength $ends] end edges"
    }
    set delays {}
    foreach start $starts end $ends next [lrange $starts 1 end] {
        if {$end < $start} {
            error "measure: end edge at $end comes before its start at $start"
        }
        if {$next ne "" && $end > $next} {
            error "measure: no end edge between starts at $start and $next"
        }
        lappend delays [expr {$end - $start}]
    }
    return $delays
}

# Linear interpolation of VALUES at time T.
proc measure::at {times values t} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "measure: need two or more matching samples"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t lies outside [lindex $times 0] to [lindex $times end]"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Successive differences.
proc measure::steps {values} {
    set result {}
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        lappend result [expr {$b - $a}]
    }
    return $result
}

# Least-squares line through (x, y): returns {slope intercept}.
proc measure::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "measure: a line needs two or more matching points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "measure: the points share one x"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# Decay constant of y = A exp(-x / tau) from a log-linear fit. Every y must be
# positive, and the fit must fall, so a rising or sign-flipped record is an
# error rather than a negative tau.
proc measure::exp_tau {xs ys} {
    set logs {}
    foreach y $ys {
        if {$y <= 0} {
            error "measure: exponential fit needs positive values, got $y"
        }
        lappend logs [expr {log($y)}]
    }
    lassign [line_fit $xs $logs] slope
    if {$slope >= 0} {
        error "measure: the record does not decay (log slope $slope)"
    }
    return [expr {-1.0 / $slope}]
}

# Lifetime from two dark-corrected samples taken DT apart, the earlier first.
proc measure::two_point_tau {early late dt} {
    if {$dt <= 0} {
        error "measure: the second sample must come later"
    }
    if {$early <= 0 || $late <= 0} {
        error "measure: the samples must be positive after dark subtraction"
    }
    if {$late >= $early} {
        error "measure: the later sample is not smaller, so no decay is seen"
    }
    return [expr {$dt / log(double($early) / $late)}]
}

# Worst of a list for a bound of the given sense: the largest against a max,
# the smallest against a min.
proc measure::worst {sense values} {
    if {[llength $values] == 0} {
        error "measure: no values to judge"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    switch -- $sense {
        max { return [tcl::mathfunc::max {*}$values] }
        min { return [tcl::mathfunc::min {*}$values] }
        default { error "measure: sense must be max or min, not '$sense'" }
    }
}
