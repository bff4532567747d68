namespace eval modelcase {}

# Held output of the edge run for a one-pole reset switch: the laser's linear
# fall of width EDGE centred on zero, the release GATE_OPEN after each skew,
# CHARGE_GAIN volts per coulomb over DARK.
proc modelcase::edge_points {tau gateOpen chargeGain dark skews {current 1e-3} {edge 100e-12}} {
    set x [expr {$edge / (2 * $tau)}]
    set points {}
    foreach skew $skews {
        set release [expr {$skew + $gateOpen}]
        set charge [expr {$current * $tau * sinh($x) / $x * exp(-($release) / $tau)}]
        lappend points [list $skew [expr {$dark + $chargeGain * $charge}]]
    }
    return $points
}

# A skew sweep on a monoexponential decay over a dark level.
proc modelcase::decay {tau amplitude dark skews} {
    return [lmap skew $skews {expr {$dark + $amplitude * exp(-$skew / $tau)}}]
}

# A timing record: IN, RST_G, the laser drive and 32 taps, each one falling
# ramp of 40 ps, the taps STEP apart, VDDL steady at VDDD.
proc modelcase::timing_columns {event input insertion step laserDrive vddd {order {}}} {
    set names {time v(in) v(rst_g) v(laser_drive) v(vddl)}
    for {set tap 0} {$tap < 32} {incr tap} {
        lappend names v(tap$tap)
    }
    set times {}
    for {set i 0} {$i <= 1400} {incr i} {
        lappend times [expr {$i * 10e-12}]
    }
    set ramp {{edgeTime top time} {
        expr {$time < $edgeTime ? $top : ($time > $edgeTime + 40e-12 ? 0.0 : $top * (1 - ($time - $edgeTime) / 40e-12))}
    }}
    set columns [list $times]
    foreach {edgeTime top} [list [expr {$event + $input - 20e-12}] $vddd \
            [expr {$event + $input + $insertion - 20e-12}] $vddd \
            [expr {$event + $laserDrive - 20e-12}] 1.0] {
        lappend columns [lmap time $times {apply $ramp $edgeTime $top $time}]
    }
    lappend columns [lmap time $times {expr {$vddd}}]
    for {set tap 0} {$tap < 32} {incr tap} {
        set position [expr {$order eq {} ? $tap : [lindex $order $tap]}]
        set edgeTime [expr {$event + $input + 0.15e-9 + $position * $step - 20e-12}]
        lappend columns [lmap time $times {apply $ramp $edgeTime $vddd $time}]
    }
    return [list $names $columns]
}

# A record of HOLD pulses over a level that steps before each one, and an
# ADC capacitor that tracks it and keeps LEVEL plus PEDESTAL(LEVEL) after
# HOLD's fall.
proc modelcase::adc_columns {levels pedestal vddd} {
    set times {}
    for {set i 0} {$i <= [llength $levels] * 200} {incr i} {
        lappend times [expr {$i * 1e-9}]
    }
    set hold {}
    set out {}
    set adc {}
    foreach time $times {
        set index [expr {min(int($time / 200e-9), [llength $levels] - 1)}]
        set level [lindex $levels $index]
        set phase [expr {$time - $index * 200e-9}]
        set high [expr {$phase >= 50e-9 && $phase < 150e-9}]
        lappend hold [expr {$high ? $vddd : 0.0}]
        lappend out $level
        lappend adc [expr {$phase >= 150e-9 ? $level + [apply $pedestal $level] : $level}]
    }
    return [list {time v(hold) v(out) v(adc)} [list $times $hold $out $adc]]
}

# An edge run record: one 100 ns window for each {skew level} pair, RST_G
# falling at 30 ns, the laser SKEW before it, HOLD falling at 80 ns with OUT at
# LEVEL. Every edge is a 10 ps ramp.
proc modelcase::edge_columns {windows vddd} {
    set times {0.0}
    set edges {}
    set index 0
    foreach window $windows {
        lassign $window skew level
        set start [expr {$index * 100e-9}]
        lappend edges [list [expr {$start + 30e-9}] rst_g] \
            [list [expr {$start + 30e-9 - $skew}] laser] \
            [list [expr {$start + 80e-9}] hold] \
            [list [expr {$start + 95e-9}] rearm]
        incr index
    }
    foreach edge $edges {
        lappend times [expr {[lindex $edge 0] - 5e-12}] [expr {[lindex $edge 0] + 5e-12}]
    }
    lappend times [expr {$index * 100e-9}]
    set times [lsort -real -unique $times]
    set columns [list $times]
    foreach name {rst_g laser hold out} {
        set column {}
        foreach time $times {
            set window [expr {min(int($time / 100e-9), [llength $windows] - 1)}]
            lassign [lindex $windows $window] skew level
            set phase [expr {$time - $window * 100e-9}]
            switch $name {
                rst_g { set value [expr {$phase < 30e-9 ? $vddd : 0.0}] }
                laser { set value [expr {$phase < 30e-9 - $skew ? 1.0 : 0.0}] }
                hold { set value [expr {$phase > 40e-9 && $phase < 80e-9 ? $vddd : 0.0}] }
                out { set value $level }
            }
            lappend column $value
        }
        lappend columns $column
    }
    return [list {time v(rst_g) v(laser_drive) v(seq_hold) v(out)} $columns]
}

# The edge run record of edge_columns with the reset switch's channel current:
# 1 mA while the laser is on, falling linearly over 40 ps centred OFFS(window)
# after RST_G's fall at 30 ns, and none in windows whose laser is off by then.
proc modelcase::switch_columns {windows offsets vddd} {
    lassign [edge_columns $windows $vddd] names columns
    set times [lindex $columns 0]
    set index 0
    foreach window $windows offset $offsets {
        set start [expr {$index * 100e-9 + 30e-9}]
        lappend times [expr {$start + $offset - 20e-12}] [expr {$start + $offset + 20e-12}] \
            [expr {$start - 0.5e-9}]
        incr index
    }
    set times [lsort -real -unique $times]
    set result [list $times]
    foreach name [lrange $names 1 end] column [lrange $columns 1 end] {
        set corners [lmap t [lindex $columns 0] v $column {list $t $v}]
        set values {}
        set previous [lindex $corners 0]
        set cursor 0
        foreach t $times {
            while {$cursor < [llength $corners] - 1 && [lindex $corners [expr {$cursor + 1}] 0] < $t} {
                incr cursor
            }
            lassign [lindex $corners $cursor] t0 v0
            lassign [lindex $corners [expr {min($cursor + 1, [llength $corners] - 1)}]] t1 v1
            lappend values [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
        }
        lappend result $values
    }
    set current {}
    foreach t $times {
        set window [expr {min(int($t / 100e-9), [llength $windows] - 1)}]
        lassign [lindex $windows $window] skew level
        set offset [lindex $offsets $window]
        set phase [expr {$t - $window * 100e-9 - 30e-9 - $offset}]
        if {$skew > 0 || $phase > 20e-12} {
            lappend current 0.0
        } elseif {$phase < -20e-12} {
            lappend current 1e-3
        } else {
            lappend current [expr {1e-3 * (20e-12 - $phase) / 40e-12}]
        }
    }
    lappend result $current
    return [list [concat $names {{i(@n.xfront.xm1.nsg13_lv_nmos[ids])}}] $result]
}
