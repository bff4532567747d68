# Block-run readings, model parameters and comparisons for the model and
# lifetime benches. Sourced after rawfile, measure and held.

namespace eval model {
    variable taps 32
    variable laserCurrent 1e-3
    variable driverDelay 1e-9
    variable laserEdge 100e-12
    variable fullScale 0.4
}

# First crossing of LEVEL by NAME after time AFTER, in the direction EDGE.
proc model::edge_time {raw name level edge {after 0}} {
    foreach instant [measure::crossings [rawfile::vector $raw time] \
            [rawfile::vector $raw $name] $level $edge] {
        if {$instant > $after} {
            return $instant
        }
    }
    error "model: $name never crosses $level ($edge) after $after"
}

# Release path and LASER pin path from one fall of the sequencer's RST and
# LASER at EVENT. Returns seq_output (event to IN), insertion (IN to RST_G,
# code 0), fine (32 tap delays over tap 0) and laser_pin (event to the laser
# driver's input, less the driver's own delay and half its edge).
proc model::timing {raw event vddd} {
    variable taps
    variable driverDelay
    variable laserEdge
    set half [expr {$vddd / 2}]
    set input [edge_time $raw v(in) $half fall $event]
    set release [edge_time $raw v(rst_g) $half fall $event]
    set light [edge_time $raw v(laser_drive) 0.5 fall $event]
    set fine {}
    for {set tap 0} {$tap < $taps} {incr tap} {
        set values [rawfile::vector $raw v(tap$tap)]
        set rail [rawfile::vector $raw v(vddl)]
        set level [expr {[measure::at [rawfile::vector $raw time] $rail $event] / 2}]
        set crossings [concat \
            [measure::crossings [rawfile::vector $raw time] $values $level rise] \
            [measure::crossings [rawfile::vector $raw time] $values $level fall]]
        set after [lsort -real [lmap instant $crossings {
            expr {$instant > $event ? $instant : [continue]}
        }]]
        if {[llength $after] != 1} {
            error "model: tap $tap switches [llength $after] times after the edge, expected once"
        }
        lappend fine [lindex $after 0]
    }
    set first [lindex $fine 0]
    set fine [lmap instant $fine {expr {$instant - $first}}]
    foreach step [measure::steps $fine] {
        if {$step <= 0} {
            error "model: the taps do not switch in order"
        }
    }
    if {$release < $input} {
        error "model: RST_G falls before IN"
    }
    return [dict create seq_output [expr {$input - $event}] \
        insertion [expr {$release - $input}] fine $fine \
        laser_pin [expr {$light - $event - $driverDelay - $laserEdge / 2}]]
}

# Dark offset, charge gain and settling from the gain run: a dark window and a
# window with CHARGE first (later windows are for the ADC's pedestal), OUT read on the ADC's capacitor just before each fall of
# HOLD (the ADC's own pedestal is a parameter of its own), INT read at AZ's
# fall and at the hold instant. Returns offset (dark level less VREF), c_total
# (charge over INT's fall), gain (level change over INT's fall) and
# tau_settle (OUT's recovery from the ADC's charge after HOLD rises).
proc model::gain {raw charge vref vddd} {
    set half [expr {$vddd / 2}]
    set times [rawfile::vector $raw time]
    set samples [levels_before $raw v(seq_hold) v(adc) $half]
    set azFalls [measure::crossings $times [rawfile::vector $raw v(seq_az)] $half fall]
    set holdRises [measure::crossings $times [rawfile::vector $raw v(seq_hold)] $half rise]
    if {[llength $samples] < 2 || [llength $azFalls] != [llength $samples]
            || [llength $holdRises] != [llength $samples]} {
        error "model: the gain run has [llength $samples] samples, [llength $azFalls] AZ falls\
            and [llength $holdRises] HOLD rises, expected 2 or more of each"
    }
    set samples [lrange $samples 0 1]
    set azFalls [lrange $azFalls 0 1]
    set int [rawfile::vector $raw v(int)]
    set falls {}
    foreach sample $samples azFall $azFalls {
        lappend falls [expr {[measure::at $times $int $azFall]
            - [measure::at $times $int [lindex $sample 0]]}]
    }
    lassign [lmap sample $samples {lindex $sample 1}] dark lit
    lassign $falls darkFall litFall
    if {$litFall - $darkFall < 0.02} {
        error "model: INT falls by only [expr {$litFall - $darkFall}] V with the charge"
    }
    set settle [settling $times [rawfile::vector $raw v(out)] [lindex $holdRises 1]]
    return [dict create offset [expr {$dark - $vref}] \
        c_total [expr {$charge / ($litFall - $darkFall)}] \
        gain [expr {($lit - $dark) / ($litFall - $darkFall)}] \
        tau_settle $settle]
}

# The level that the ADC's capacitor tracks at each fall of HOLD, read LEAD
# before the crossing, while the switch is still fully on: a list of
# {crossing volts}.
proc model::levels_before {raw hold node level {lead 0.5e-9}} {
    set times [rawfile::vector $raw time]
    set values [rawfile::vector $raw $node]
    set result {}
    foreach instant [measure::crossings $times [rawfile::vector $raw $hold] $level fall] {
        lappend result [list $instant [measure::at $times $values [expr {$instant - $lead}]]]
    }
    return $result
}

# The ADC's pedestal, its sample less the level it tracked, against that
# level: a least-squares quadratic about CENTER. LEVELS and SAMPLES are equal
# lists of volts. Returns {pedestal slope curve}.
proc model::pedestal_fit {levels samples {center 0.5}} {
    if {[llength $levels] < 4 || [llength $levels] != [llength $samples]} {
        error "model: [llength $levels] ADC levels against [llength $samples] samples, needs 4 or more of each"
    }
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach level $levels sample $samples {
        if {![string is double -strict $level] || ![string is double -strict $sample]} {
            error "model: ADC point '$level $sample' is not a number"
        }
        set x [expr {$level - $center}]
        set y [expr {$sample - $level}]
        for {set power 0} {$power < 5} {incr power} {
            lset sums $power [expr {[lindex $sums $power] + $x ** $power}]
        }
        for {set power 0} {$power < 3} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $y * $x ** $power}]
        }
    }
    set matrix {}
    for {set row 0} {$row < 3} {incr row} {
        lappend matrix [lrange $sums $row [expr {$row + 2}]]
    }
    return [solve3 $matrix $moments]
}

# Cramer's rule for three unknowns.
proc model::solve3 {matrix vector} {
    set determinant [det3 $matrix]
    if {abs($determinant) < 1e-30} {
        error "model: the ADC levels do not span a quadratic"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $vector $row]
        }
        lappend result [expr {[det3 $replaced] / $determinant}]
    }
    return $result
}

proc model::det3 {m} {
    lassign [lindex $m 0] a b c
    lassign [lindex $m 1] d e f
    lassign [lindex $m 2] g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Pedestal from a run that holds OUT at a few levels, one HOLD pulse each.
proc model::adc {raw vddd {hold v(hold)}} {
    set half [expr {$vddd / 2}]
    set levels [levels_before $raw $hold v(out) $half]
    set samples [held::samples $raw $hold v(adc) $half]
    if {[llength $levels] != [llength $samples]} {
        error "model: the ADC run gives [llength $levels] levels and [llength $samples] samples"
    }
    return [pedestal_fit [lmap level $levels {lindex $level 1}] [lmap sample $samples {lindex $sample 1}]]
}

# Time constant of OUT's return after the ADC's capacitor joins it at START:
# a log-linear fit of its distance from the level 60 ns later, over the points
# between 20 % and 1 % of the largest distance after the kick's low point.
proc model::settling {times out start} {
    set final [measure::at $times $out [expr {$start + 60e-9}]]
    set distances {}
    set instants {}
    for {set step 0} {$step <= 100} {incr step} {
        set instant [expr {$start + $step * 0.5e-9}]
        lappend instants $instant
        lappend distances [expr {abs([measure::at $times $out $instant] - $final)}]
    }
    set largest [tcl::mathfunc::max {*}$distances]
    set peak [lsearch -exact $distances $largest]
    set fitTimes {}
    set fitValues {}
    foreach instant [lrange $instants $peak end] distance [lrange $distances $peak end] {
        if {$distance < 0.01 * $largest} {
            break
        }
        if {$distance <= 0.2 * $largest} {
            lappend fitTimes $instant
            lappend fitValues $distance
        }
    }
    if {[llength $fitTimes] < 3} {
        error "model: OUT's recovery gives [llength $fitTimes] points to fit, needs 3"
    }
    return [measure::exp_tau $fitTimes $fitValues]
}

# Levels against skew from the edge run, the skew being RST_G's mid fall less
# the laser drive's mid fall, OUT read just before HOLD's fall. The first
# window, from the operating point, is left out. The first window whose light
# ends 2 ns or more before the release gives the level without the edge's
# charge. Later such windows only separate the steady-current windows, since
# each window keeps a few % of the one before it in this run's short reset,
# and are not used. Returns {points dark}, points being {skew level} pairs of
# the other windows.
proc model::edge_points {raw vddd} {
    set half [expr {$vddd / 2}]
    set times [rawfile::vector $raw time]
    set gates [measure::crossings $times [rawfile::vector $raw v(rst_g)] $half fall]
    set lasers [measure::crossings $times [rawfile::vector $raw v(laser_drive)] 0.5 fall]
    set samples [levels_before $raw v(seq_hold) v(out) $half]
    set count [llength $samples]
    if {$count < 5 || [llength $gates] != $count || [llength $lasers] != $count} {
        error "model: the edge run gives $count held samples, [llength $gates] RST_G falls and [llength $lasers] laser falls"
    }
    set points {}
    set dark {}
    foreach gate [lrange $gates 1 end] laser [lrange $lasers 1 end] sample [lrange $samples 1 end] {
        if {[lindex $sample 0] < $gate} {
            error "model: a hold comes before its release"
        }
        set skew [expr {$gate - $laser}]
        if {$skew < 2e-9} {
            lappend points [list $skew [lindex $sample 1]]
        } elseif {$dark eq ""} {
            set dark [lindex $sample 1]
        }
    }
    if {$dark eq ""} {
        error "model: the edge run has no window with the light off 2 ns before the release"
    }
    return [list [lsort -real -index 0 $points] $dark]
}

# Instant at which the reset switch stops conducting, after RST_G's mid fall:
# in each window of the edge run whose laser stays on 0.1 ns or more past
# RST_G's fall, the switch's channel current CURRENT falls to half the value it
# carried 0.5 ns ahead of that fall. Returns the mean over those windows.
proc model::switch_off {raw vddd current} {
    variable laserCurrent
    set half [expr {$vddd / 2}]
    set times [rawfile::vector $raw time]
    set values [rawfile::vector $raw $current]
    set gates [measure::crossings $times [rawfile::vector $raw v(rst_g)] $half fall]
    set lasers [measure::crossings $times [rawfile::vector $raw v(laser_drive)] 0.5 fall]
    if {[llength $gates] != [llength $lasers] || [llength $gates] < 2} {
        error "model: the edge run gives [llength $gates] RST_G falls and [llength $lasers] laser falls"
    }
    set delays {}
    foreach gate [lrange $gates 1 end] laser [lrange $lasers 1 end] {
        if {$gate - $laser > -0.1e-9} {
            continue
        }
        set before [measure::at $times $values [expr {$gate - 0.5e-9}]]
        if {$before < 0.5 * $laserCurrent || $before > 1.5 * $laserCurrent} {
            error "model: the reset switch carries [format %.3g $before] A before its release with the laser on"
        }
        set off ""
        foreach instant [measure::crossings $times $values [expr {$before / 2}] fall] {
            if {$instant > $gate - 0.5e-9} {
                set off $instant
                break
            }
        }
        if {$off eq "" || $off > $laser} {
            error "model: the reset switch's current does not fall to half before the laser's fall at $laser"
        }
        lappend delays [expr {$off - $gate}]
    }
    if {[llength $delays] < 2} {
        error "model: [llength $delays] windows with the laser on through the release, needs 2"
    }
    if {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays] > 10e-12} {
        error "model: the reset switch stops conducting from [tcl::mathfunc::min {*}$delays]\
            to [tcl::mathfunc::max {*}$delays] s after RST_G"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# Steady-current lead: with the laser on through the release and off at a
# skew of -S, a one-pole switch that opens at gate_open after RST_G, with its
# deficit scaled by SCALE, holds the charge I (S + SCALE tau - gate_open); the
# transistors hold I (S + L). Returns L - (SCALE tau - gate_open), the lead
# that the model adds for the current flowing
# when its switch opens, averaged over the points at skews of -0.1 ns or
# less. The lead grows with S, since the photodiode swings further before the
# isolate switch joins it to INT, so the run keeps S near the sweep's point
# before the edge.
proc model::steady_lead {points dark chargeGain tau gateOpen {scale 1.0}} {
    variable laserCurrent
    set leads {}
    foreach point $points {
        lassign $point skew value
        if {![string is double -strict $skew] || ![string is double -strict $value]} {
            error "model: '$point' is not a point"
        }
        if {$skew > -0.1e-9} {
            continue
        }
        set charge [expr {($value - $dark) / $chargeGain}]
        lappend leads [expr {$charge / $laserCurrent + $skew - ($scale * $tau - $gateOpen)}]
    }
    if {[llength $leads] < 2} {
        error "model: [llength $leads] points with the laser on through the release, needs 2"
    }
    if {abs([lindex $leads 0] - [lindex $leads end]) > 20e-12} {
        error "model: the steady-current lead spreads from [lindex $leads 0] to [lindex $leads end] s"
    }
    return [expr {[tcl::mathop::+ {*}$leads] / [llength $leads]}]
}

# Reset switch seen as one pole: with the laser on, the photodiode lacks
# I tau of charge; after the laser's linear fall of width T the lack decays as
# exp(-t / tau), scaled by sinh(x) / x with x = T / (2 tau), and the release
# freezes it. POINTS are {skew held} pairs after the edge, DARK the held output
# without light and CHARGE_GAIN the held volts per coulomb. Returns tau and
# the release's delay after RST_G's mid fall.
proc model::edge_fit {points dark chargeGain} {
    variable laserCurrent
    variable laserEdge
    set skews {}
    set charges {}
    foreach point $points {
        lassign $point skew value
        set charge [expr {($value - $dark) / $chargeGain}]
        if {$skew < $laserEdge || $skew > 2e-9 || $charge <= 0} {
            continue
        }
        lappend skews $skew
        lappend charges $charge
    }
    if {[llength $skews] < 4} {
        error "model: only [llength $skews] points after the edge, needs 4 or more"
    }
    set logs [lmap charge $charges {expr {log($charge)}}]
    lassign [measure::line_fit $skews $logs] slope intercept
    if {$slope >= 0} {
        error "model: the held output does not fall after the edge"
    }
    set tau [expr {-1.0 / $slope}]
    set x [expr {$laserEdge / (2 * $tau)}]
    set amplitude [expr {$laserCurrent * $tau * sinh($x) / $x}]
    return [list $tau [expr {$tau * (log($amplitude) - $intercept)}]]
}

# Sweep points: for each target skew after the laser's fall, the COARSE of 1
# or 2 and the FINE whose release lands nearest, then the given COARSE
# values at FINE 0. LIGHT_SKEW is the release's lead over the light at
# COARSE 2 and FINE 0, FINE the table of fine delays.
proc model::sweep_points {targets coarseList lightSkew fine} {
    set points {}
    foreach target $targets {
        set best {}
        foreach coarse {1 2} {
            set code 0
            foreach delay $fine {
                set skew [expr {($coarse - 2) * 2e-9 + $lightSkew + $delay}]
                set distance [expr {abs($skew - $target)}]
                if {$best eq "" || $distance < [lindex $best 2]} {
                    set best [list $coarse $code $distance]
                }
                incr code
            }
        }
        lappend points [lrange $best 0 1]
    }
    foreach coarse $coarseList {
        lappend points [list $coarse 0]
    }
    return $points
}

# Largest difference of two held series in % of full scale.
proc model::agreement {modelValues transistorValues {fullScale 0.4}} {
    if {[llength $modelValues] == 0 || [llength $modelValues] != [llength $transistorValues]} {
        error "model: [llength $modelValues] model samples against [llength $transistorValues] transistor samples"
    }
    set differences {}
    foreach a $modelValues b $transistorValues {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "model: '$a' or '$b' is not a number"
        }
        lappend differences [expr {100.0 * abs($a - $b) / $fullScale}]
    }
    return [measure::worst max $differences]
}

# Lifetime from a skew sweep: held values less the dark level, fitted
# log-linearly over the points at or after FROM and above FLOOR.
proc model::lifetime {skews values dark from floor} {
    set xs {}
    set ys {}
    foreach skew $skews value $values {
        if {![string is double -strict $skew] || ![string is double -strict $value]} {
            error "model: '$skew $value' is not a point"
        }
        set signal [expr {$value - $dark}]
        if {$skew >= $from && $signal > $floor} {
            lappend xs $skew
            lappend ys $signal
        }
    }
    if {[llength $xs] < 3} {
        error "model: only [llength $xs] points to fit a lifetime"
    }
    return [measure::exp_tau $xs $ys]
}

# Parameters as "name = value" lines, in a fixed order.
proc model::parameter_lines {parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "%s = %.6g" $name $value]
    }
    return [join $lines \n]
}
