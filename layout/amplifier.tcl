# Each routing layer runs one way: Metal3 straps leave each device sideways,
# Metal4 columns drop into the channels between the rows, and each net owns
# one Metal5 track there.

set out_dir build/layout
file mkdir $out_dir
cd $out_dir

drc off
snap internal
file delete amplifier.mag
load amplifier

# geometry helpers, all in um on the 5 nm grid

proc snap5 {v} { return [expr {round($v * 200.0) / 200.0}] }

# Metal painted over a contact replaces it, so contacts wait until every
# metal is down.
set contacts {}

proc rect {layer x1 y1 x2 y2} {
    global contacts
    set x1 [snap5 $x1]; set y1 [snap5 $y1]; set x2 [snap5 $x2]; set y2 [snap5 $y2]
    if {[string match via* $layer]} {
        lappend contacts [list $layer $x1 $y1 $x2 $y2]
        return
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via1..via4 contact with its upper and lower metal
proc cut {n x y} {
    set lower "metal$n"
    set upper "metal[expr {$n + 1}]"
    rect $lower [expr {$x - 0.195}] [expr {$y - 0.195}] [expr {$x + 0.195}] [expr {$y + 0.195}]
    rect $upper [expr {$x - 0.195}] [expr {$y - 0.195}] [expr {$x + 0.195}] [expr {$y + 0.195}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hwire {layer x1 x2 y {width 0.21}} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# device placement

set def_cache [dict create]

proc child_ports {def} {
    load $def
    select top cell
    set bbox [box values]
    set ports [dict create]
    set p [port first]
    while {$p ne "" && $p != -1} {
        set name [port $p name]
        findlabel $name
        set b [box values]
        dict set ports $name [lrange $b 0 1]
        set p [port $p next]
    }
    load amplifier
    return [list $ports $bbox]
}

# The generator reuses a cell for equal parameters, so the cell of each
# parameter set is remembered.
proc place {name generator x y params} {
    global def_cache
    box [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    set before [cellname list children amplifier]
    magic::gencell sg13g2::$generator $name {*}$params
    set after [cellname list children amplifier]
    set key "$generator $params"
    set def ""
    foreach c $after { if {[lsearch $before $c] < 0} { set def $c } }
    if {$def eq ""} { set def [dict get $def_cache $key] }
    dict set def_cache $key $def
    select cell $name
    set pb [box values]
    lassign [child_ports $def] ports cb
    set dx [expr {[lindex $pb 0] - [lindex $cb 0]}]
    set dy [expr {[lindex $pb 1] - [lindex $cb 1]}]
    set placed [dict create]
    dict for {port xy} $ports {
        dict set placed $port [list [expr {[lindex $xy 0] + $dx}] [expr {[lindex $xy 1] + $dy}]]
    }
    return [list $placed $pb]
}

# terminals leave on Metal3 to Metal4 columns: drain and gate on the left,
# source and bulk on the right
set columns {}

proc column {net x y} {
    global columns
    lappend columns [list $net $x $y]
}

# The generator's own source and drain Metal2 and its short gate patches
# break the Metal2 rules, so stripes keep Metal1 only and get their own via
# pads here. The ring needs gate contacts at both ends to keep its implant
# clear of the gate.
proc mos {name model w l nf x y drain gate source {guard 1}} {
    set pmos [string match *pmos $model]
    set params [list w $w l $l nf $nf guard $guard topc 1 botc $guard conn_gates 1 viasrc 0 viadrn 0]
    lassign [place $name $model $x $y $params] ports bbox
    lassign $bbox x1 y1 x2 y2
    if {$nf == 1} {
        lassign [dict get $ports D] xd yc
        set stripes [list [list $xd D] [list [lindex [dict get $ports S] 0] S]]
        set yd $yc
        set ys $yc
    } else {
        lassign [dict get $ports D0] xd yc
        set pitch [expr {[lindex [dict get $ports S1] 0] - $xd}]
        set stripes {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stripes [list [expr {$xd + $i * $pitch}] [expr {$i % 2 ? "S" : "D"}]]
        }
        set yd [expr {$yc + $w / 4.0}]
        set ys [expr {$yc - $w / 4.0}]
    }

    # stripe pads: beside the stripe for one finger, along it for more
    set xdl [expr {$x1 - 0.7}]
    set xsr [expr {$x2 + 0.7}]
    set dmax $xdl
    set smin $xsr
    foreach stripe $stripes {
        lassign $stripe xs kind
        set yv [expr {$kind eq "D" ? $yd : $ys}]
        if {$nf == 1} {
            set outward [expr {$kind eq "D" ? -1 : 1}]
            rect metal2 [expr {min($xs - 0.15, $xs + $outward * 0.55)}] [expr {$yv - 0.105}] \
                [expr {max($xs + 0.15, $xs + $outward * 0.55)}] [expr {$yv + 0.105}]
        } else {
            rect metal2 [expr {$xs - 0.13}] [expr {$yv - 0.28}] [expr {$xs + 0.13}] [expr {$yv + 0.28}]
        }
        rect via1 [expr {$xs - 0.1}] [expr {$yv - 0.1}] [expr {$xs + 0.1}] [expr {$yv + 0.1}]
        rect via2 [expr {$xs - 0.1}] [expr {$yv - 0.1}] [expr {$xs + 0.1}] [expr {$yv + 0.1}]
        if {$kind eq "D"} {
            set dmax [expr {max($dmax, $xs)}]
        } else {
            set smin [expr {min($smin, $xs)}]
        }
    }
    hwire metal3 [expr {$xdl - 0.2}] [expr {$dmax + 0.145}] $yd
    hwire metal3 [expr {$smin - 0.145}] [expr {$xsr + 0.2}] $ys
    column $drain $xdl $yd
    column $source $xsr $ys

    # gate: a single finger's contact patches are widened to the minimum area
    lassign [dict get $ports G] xg yg
    if {$nf == 1} {
        rect metal2 [expr {$xg - 0.3}] [expr {$yg - 0.145}] [expr {$xg + 0.3}] [expr {$yg + 0.145}]
        if {$guard} {
            set yb [expr {2 * $yc - $yg}]
            rect metal2 [expr {$xg - 0.3}] [expr {$yb - 0.145}] [expr {$xg + 0.3}] [expr {$yb + 0.145}]
        }
    }
    set xgl [expr {$x1 - 1.4}]
    rect via2 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
    hwire metal3 [expr {$xgl - 0.2}] [expr {$xg + 0.145}] $yg
    column $gate $xgl $yg

    # ring to its rail: a Metal1 tab from the ring's top right corner out
    # past the cell's outline, where the via stack has room
    if {$guard} {
        set inset [expr {[lindex [dict get $ports B] 1] - $y1}]
        set xr [expr {$x2 - $inset}]
        set yb [expr {$y2 - $inset}]
        set xb [expr {$x2 + 0.2}]
        set xbr [expr {$x2 + 1.4}]
        rect metal1 $xr [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
        rect metal2 [expr {$xb - 0.195}] [expr {$yb - 0.195}] [expr {$xb + 0.195}] [expr {$yb + 0.195}]
        rect via1 [expr {$xb - 0.1}] [expr {$yb - 0.1}] [expr {$xb + 0.1}] [expr {$yb + 0.1}]
        rect via2 [expr {$xb - 0.1}] [expr {$yb - 0.1}] [expr {$xb + 0.1}] [expr {$yb + 0.1}]
        hwire metal3 [expr {$xb - 0.195}] [expr {$xbr + 0.2}] $yb
        column [expr {$pmos ? "VDDA" : "VSS"}] $xbr $yb
    }
    return $bbox
}

# the kit's rppd, body in its own guard ring
proc resistor {name w l x y top bottom} {
    lassign [place $name rppd $x $y [list w $w l $l bar 0]] ports bbox
    lassign $bbox x1 y1 x2 y2
    lassign [dict get $ports R1] xt yt
    lassign [dict get $ports R2] xb yb
    rect metal2 [expr {$xt - 0.195}] [expr {$yt - 0.195}] [expr {$xt + 0.195}] [expr {$yt + 0.195}]
    rect via2 [expr {$xt - 0.1}] [expr {$yt - 0.1}] [expr {$xt + 0.1}] [expr {$yt + 0.1}]
    hwire metal3 [expr {$x1 - 0.9}] [expr {$xt + 0.145}] $yt
    column $top [expr {$x1 - 0.7}] $yt
    rect metal2 [expr {$xb - 0.195}] [expr {$yb - 0.195}] [expr {$xb + 0.195}] [expr {$yb + 0.195}]
    rect via2 [expr {$xb - 0.1}] [expr {$yb - 0.1}] [expr {$xb + 0.1}] [expr {$yb + 0.1}]
    hwire metal3 [expr {$xb - 0.145}] [expr {$x2 + 0.9}] $yb
    column $bottom [expr {$x2 + 0.7}] $yb
    lassign [dict get $ports B] xg yg
    cut 1 $xg $yg
    rect via2 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
    hwire metal3 [expr {$xg - 0.195}] [expr {$x2 + 1.6}] $yg
    column VSS [expr {$x2 + 1.4}] $yg
    return $bbox
}

# placement of a row from a table of devices, left to right
proc row {x y table} {
    foreach entry $table {
        lassign $entry name model w l nf drain gate source
        set bbox [mos $name $model $w $l $nf $x $y $drain $gate $source]
        set x [expr {[lindex $bbox 2] + 4.2}]
    }
    return $x
}

set left 0.0
set array_pitch 30.0

# MOS decoupling below channel B: VREF five rows, VCM four, ten 10 um fingers a row
set y -14.0
for {set i 0} {$i < 5} {incr i} {
    mos MDR$i sg13_lv_nmos 10 10 10 [expr {$left + 3.0}] $y VSS VREF VSS
    if {$i < 4} { mos MDC$i sg13_lv_nmos 10 10 10 [expr {$left + 124.0}] $y VSS VCM VSS }
    set y [expr {$y - 13.0}]
}

# NMOS row
set x [expr {$left + 245.0}]
set x [row $x 0 {
    {MB1 sg13_lv_nmos 2 1 4 pb VBN VSS}
    {MT sg13_lv_nmos 2 1 10 tail VBN VSS}
}]

# input pair: units of two fingers in ABBA order, a dummy at each end,
# one guard ring around the group
set pair_left $x
set order {D A B B A A B B A A B B A A B B A D}
set i 0
foreach unit $order {
    switch $unit {
        A { set nets {dl VCM tail} }
        B { set nets {dr sum tail} }
        D { set nets {VSS VSS VSS} }
    }
    set bbox [mos MIN$unit$i sg13_lv_nmos 6 0.5 2 $x 1.0 {*}$nets 0]
    set x [expr {[lindex $bbox 2] + 4.2}]
    set pair_top [lindex $bbox 3]
    set pair_bottom [lindex $bbox 1]
    incr i
}
set pair_right [expr {$x - 4.2 + 2.2}]
set ring_left [expr {$pair_left - 2.2}]
set ring_bottom [expr {$pair_bottom - 1.2}]
set ring_top [expr {$pair_top + 1.2}]
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $pair_right [expr {$ring_bottom + 0.36}] \
        $ring_left [expr {$ring_top - 0.36}] $pair_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.36}] $ring_top \
        [expr {$pair_right - 0.36}] $ring_bottom $pair_right $ring_top] {
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
cut 1 [expr {$pair_right - 0.18}] [expr {$ring_bottom + 0.18}]
rect via2 [expr {$pair_right - 0.275}] [expr {$ring_bottom + 0.085}] [expr {$pair_right - 0.085}] [expr {$ring_bottom + 0.275}]
hwire metal3 [expr {$pair_right - 0.375}] [expr {$pair_right + 1.6}] [expr {$ring_bottom + 0.18}]
column VSS [expr {$pair_right + 1.4}] [expr {$ring_bottom + 0.18}]
set x [expr {$pair_right + 4.2}]

set x [row $x 0 {
    {M5 sg13_lv_nmos 6 0.5 8 fl vcasi dl}
    {M6 sg13_lv_nmos 6 0.5 8 fr vcasi dr}
    {MN3 sg13_lv_nmos 10 2 4 nl VCASN sl}
    {MN4 sg13_lv_nmos 10 2 4 OUT boost sr}
    {MN1 sg13_lv_nmos 6 1 2 sl nl VSS}
    {MN2 sg13_lv_nmos 6 1 2 sr nl VSS}
    {MBC sg13_lv_nmos 2 2 1 boost bd VSS}
    {MBD sg13_lv_nmos 2 2 1 bd bd VSS}
    {MBE sg13_lv_nmos 0.5 0.13 1 boost PWRDN VSS}
    {MSFN sg13_lv_nmos 8 0.13 2 OUT fbn sum}
    {MSR sg13_lv_nmos 4 0.13 1 plate refn VREF}
    {MSCN sg13_lv_nmos 5 0.13 2 OUT cfn plate}
    {MPO sg13_lv_nmos 2 0.13 1 OUT PWRDN VSS}
    {MNAZ sg13_lv_nmos 0.5 0.13 1 azb AZ VSS}
    {MNAZP sg13_lv_nmos 0.5 0.13 1 azb PWRDN VSS}
    {MNAZI sg13_lv_nmos 0.5 0.13 1 azp azb VSS}
    {MN1A sg13_lv_nmos 0.5 0.13 1 p1 azb VSS}
    {MN1B sg13_lv_nmos 0.5 0.13 1 p1 p2d VSS}
    {MNF1 sg13_lv_nmos 0.5 0.13 1 fbp p1 VSS}
    {MNF2 sg13_lv_nmos 0.5 0.13 1 fbn fbp VSS}
    {MNF3 sg13_lv_nmos 0.5 0.5 1 q1 fbn VSS}
    {MNF4 sg13_lv_nmos 0.5 0.5 1 refn q1 VSS}
    {MN2A sg13_lv_nmos 0.5 0.13 1 p2 azp VSS}
    {MN2B sg13_lv_nmos 0.5 0.13 1 p2 refn VSS}
    {MNC1 sg13_lv_nmos 0.5 0.13 1 cfp p2 VSS}
    {MNC2 sg13_lv_nmos 0.5 0.13 1 cfn cfp VSS}
    {MNC3 sg13_lv_nmos 0.5 0.5 1 q2 cfn VSS}
    {MNC4 sg13_lv_nmos 0.5 0.5 1 p2d q2 VSS}
    {MNPD sg13_lv_nmos 0.5 0.13 1 pwrdn_b PWRDN VSS}
}]
set bbox [resistor RCI 0.5 78 $x -70.0 vcasi VCM]
set nmos_right [expr {[lindex $bbox 2] + 3.0}]

# routing channels: one Metal5 track a net, channel B for the NMOS row and
# the decoupling, channel A for the PMOS row and the capacitor array
set tracks_b {VSS VBN pb tail VCM dl sum dr vcasi fl fr VCASN nl sl boost OUT sr bd PWRDN
    fbn plate VREF refn cfn azb AZ azp p1 p2d fbp q1 p2 cfp q2 pwrdn_b}
set tracks_a {VDDA VSS INT plate sum OUT pb fl fr VCASP nl vcasi VBP bt boost sr bd sl fbp
    cfp azm AZ PWRDN azb azp n_1 p1 p2d fbn q1 refn n_2 p2 cfn q2 pwrdn_b}
set track_pitch 0.8

select top cell
set nmos_top [lindex [box values] 3]
set channel_b [expr {$nmos_top + 1.5}]
set channel_a [expr {$channel_b + [llength $tracks_b] * $track_pitch + 1.0}]
set pmos_y [expr {$channel_a + [llength $tracks_a] * $track_pitch + 1.5}]

proc track_y {channel net} {
    global tracks_a tracks_b channel_a channel_b track_pitch
    set i [lsearch -exact [set tracks_$channel] $net]
    if {$i < 0} { error "net $net has no track in channel $channel" }
    return [expr {[set channel_$channel] + $i * $track_pitch + 0.15}]
}

set nmos_columns $columns
set columns {}

# PMOS row
set x [expr {$left + 7 * $array_pitch + 8.0}]
set pmos_right [row $x $pmos_y {
    {MB2 sg13_lv_pmos 10 1 8 pb pb VDDA}
    {MB3 sg13_lv_pmos 1 0.13 1 pb pwrdn_b VDDA}
    {MP1 sg13_lv_pmos 10 1 12 fl pb VDDA}
    {MP2 sg13_lv_pmos 10 1 12 fr pb VDDA}
    {MP3 sg13_lv_pmos 7.5 1 4 nl VCASP fl}
    {MP4 sg13_lv_pmos 7.5 1 4 OUT VCASP fr}
    {MCI sg13_lv_pmos 2 1 1 vcasi VBP VDDA}
    {MBT sg13_lv_pmos 4 1 1 bt VBP VDDA}
    {MBA sg13_lv_pmos 4 1 2 boost sr bt}
    {MBB sg13_lv_pmos 4 1 2 bd sl bt}
    {MSFP sg13_lv_pmos 8 0.13 4 OUT fbp sum}
    {MSCP sg13_lv_pmos 10 0.13 2 OUT cfp plate}
    {MPAZ sg13_lv_pmos 2 0.13 1 azm AZ VDDA}
    {MPAZP sg13_lv_pmos 2 0.13 1 azb PWRDN azm}
    {MPAZI sg13_lv_pmos 1 0.13 1 azp azb VDDA}
    {MP1A sg13_lv_pmos 2 0.13 1 n_1 azb VDDA}
    {MP1B sg13_lv_pmos 2 0.13 1 p1 p2d n_1}
    {MPF1 sg13_lv_pmos 1 0.13 1 fbp p1 VDDA}
    {MPF2 sg13_lv_pmos 1 0.13 1 fbn fbp VDDA}
    {MPF3 sg13_lv_pmos 1 0.5 1 q1 fbn VDDA}
    {MPF4 sg13_lv_pmos 1 0.5 1 refn q1 VDDA}
    {MP2A sg13_lv_pmos 2 0.13 1 n_2 azp VDDA}
    {MP2B sg13_lv_pmos 2 0.13 1 p2 refn n_2}
    {MPC1 sg13_lv_pmos 1 0.13 1 cfp p2 VDDA}
    {MPC2 sg13_lv_pmos 1 0.13 1 cfn cfp VDDA}
    {MPC3 sg13_lv_pmos 1 0.5 1 q2 cfn VDDA}
    {MPC4 sg13_lv_pmos 1 0.5 1 p2d q2 VDDA}
    {MPPD sg13_lv_pmos 1 0.13 1 pwrdn_b PWRDN VDDA}
}]
set pmos_columns $columns
set columns {}

# capacitor array above channel A: Cs (A) and Cf (B) units in common
# centroid, a ring of dummy units, and the output load (L) in its own column
set pattern {
    {X X X X X X L}
    {X A B B A X L}
    {X A A A A X L}
    {X A B B A X X}
    {X X X X X X X}
}
set gap_lines {INT 0.45 plate 1.05 VSS 1.65 sum 2.25}
set load_lines {VSS 0.45 OUT 1.65}
set array_bottom [expr {$pmos_y + 1.0}]
set rows [llength $pattern]

proc unit_center {c r} {
    global left array_pitch array_bottom rows
    return [list [expr {$left + $array_pitch * ($c + 0.5)}] [expr {$array_bottom + $array_pitch * ($rows - $r - 0.5)}]]
}

proc gap_x {c offset} {
    lassign [unit_center $c 0] cx
    return [expr {$cx + 13.475 + $offset}]
}

set gap_use [dict create 0 VSS 2 sum 6 OUT]
set k 0
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set kind [lindex $pattern $r $c]
        lassign [unit_center $c $r] cx cy
        box [snap5 [expr {$cx - 13.475}]]um [snap5 [expr {$cy - 13.475}]]um [snap5 [expr {$cx - 13.475}]]um [snap5 [expr {$cy - 13.475}]]um
        magic::gencell sg13g2::cap_cmim C$kind$k w 25.75 l 25.75
        incr k
        switch $kind {
            A { set net INT; set lines $gap_lines }
            B { set net plate; set lines $gap_lines }
            X { set net VSS; set lines [expr {$c == 6 ? $load_lines : $gap_lines}] }
            L { set net VSS; set lines $load_lines }
        }
        dict lappend gap_use $c $net
        set line [expr {[gap_x $c [dict get $lines $net]]}]
        hwire metal5 [expr {$cx + 13.0}] [expr {$line + 0.2}] $cy 0.6
        cut 4 $line $cy
    }
}

# top plates: sum over the active units, VSS over the dummies, OUT over the
# load, joined by TopMetal1 bars between units of the same net
proc top_net {kind} {
    return [dict get {A sum B sum X VSS L OUT} $kind]
}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set net [top_net [lindex $pattern $r $c]]
        lassign [unit_center $c $r] cx cy
        if {$c < 6 && [top_net [lindex $pattern $r [expr {$c + 1}]]] eq $net} {
            rect metal6 [expr {$cx + 12.0}] [expr {$cy - 1.0}] [expr {$cx + $array_pitch - 12.0}] [expr {$cy + 1.0}]
        }
        if {$r < $rows - 1 && [top_net [lindex $pattern [expr {$r + 1}] $c]] eq $net} {
            rect metal6 [expr {$cx - 1.0}] [expr {$cy - $array_pitch + 12.0}] [expr {$cx + 1.0}] [expr {$cy - 12.0}]
        }
    }
}

# TopMetal1 down to a Metal4 gap line
proc top_via {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    cut 4 $x $y
}

lassign [unit_center 2 2] cx cy
top_via [gap_x 2 2.25] $cy
lassign [unit_center 0 0] cx cy
top_via [gap_x 0 1.65] $cy
lassign [unit_center 6 0] cx cy
set y [expr {$cy - $array_pitch / 2}]
rect metal6 [expr {$cx - 1.0}] [expr {$cy - $array_pitch + 12.675}] [expr {[gap_x 6 1.65] + 0.82}] [expr {$cy - 12.675}]
top_via [gap_x 6 1.65] $y

# gap lines down into channel A
set array_top [expr {$array_bottom + $rows * $array_pitch}]
set a_columns $pmos_columns
for {set c 0} {$c < 7} {incr c} {
    set lines [expr {$c == 6 ? $load_lines : $gap_lines}]
    dict for {net offset} $lines {
        if {[lsearch -exact [dict get $gap_use $c] $net] < 0} continue
        lappend a_columns [list $net [gap_x $c $offset] [expr {$array_top - 1.0}] line]
    }
}

# A net on both channels crosses over on one of its own columns, carried on
# to the other channel where no column of the other row is in the way.
proc clear {x channel below} {
    global nmos_columns a_columns
    if {$channel eq "b"} {
        foreach other $nmos_columns {
            lassign $other net ox
            if {abs($ox - $x) < 0.55 && [track_y b $net] + 0.2 > $below - 0.45} { return 0 }
        }
    } else {
        foreach other $a_columns {
            lassign $other net ox oy kind
            if {abs($ox - $x) < 0.55 && [track_y a $net] - 0.2 < $below + 0.45} { return 0 }
        }
    }
    return 1
}

set reach [dict create]
foreach net $tracks_a {
    if {[lsearch -exact $tracks_b $net] < 0} continue
    set ya [track_y a $net]
    set yb [track_y b $net]
    set found ""
    foreach entry $a_columns {
        lassign $entry cnet x
        if {$cnet eq $net && [clear $x b $yb]} { set found $x; break }
    }
    if {$found eq ""} {
        foreach entry $nmos_columns {
            lassign $entry cnet x
            if {$cnet eq $net && [clear $x a $ya]} { set found $x; break }
        }
    }
    if {$found eq ""} { error "net $net has no free column to cross the channels" }
    vwire metal4 $found [expr {$yb - 0.2}] [expr {$ya + 0.2}]
    rect via4 [expr {$found - 0.1}] [expr {$ya - 0.1}] [expr {$found + 0.1}] [expr {$ya + 0.1}]
    rect via4 [expr {$found - 0.1}] [expr {$yb - 0.1}] [expr {$found + 0.1}] [expr {$yb + 0.1}]
    dict lappend reach a,$net $found
    dict lappend reach b,$net $found
}

# columns into the channels
foreach entry $nmos_columns {
    lassign $entry net x y
    set yt [track_y b $net]
    vwire metal4 $x [expr {$y - 0.2}] [expr {$yt + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via4 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    dict lappend reach b,$net $x
}
foreach entry $a_columns {
    lassign $entry net x y kind
    set yt [track_y a $net]
    vwire metal4 $x [expr {$y + 0.2}] [expr {$yt - 0.2}]
    if {$kind ne "line"} {
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect via4 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    dict lappend reach a,$net $x
}

# each track spans only its own columns
foreach channel {a b} {
    foreach net [set tracks_$channel] {
        if {![dict exists $reach $channel,$net]} { error "net $net has no column in channel $channel" }
        set xs [lsort -real [dict get $reach $channel,$net]]
        set x1 [expr {[lindex $xs 0] - 0.5}]
        set x2 [expr {max([lindex $xs end] + 0.5, $x1 + 2.0)}]
        hwire metal5 $x1 $x2 [track_y $channel $net] 0.3
        dict set reach $channel,$net [list $x1 $x2]
    }
}

proc track_end {net side} {
    global reach tracks_a
    set channel [expr {[lsearch -exact $tracks_a $net] >= 0 ? "a" : "b"}]
    return [list [track_y $channel $net] [lindex [dict get $reach $channel,$net] $side]]
}

set index 1
foreach {port direction} {INT inout OUT output VCM inout VREF inout AZ input PWRDN input
        VBN input VBP input VCASN input VCASP input VDDA inout VSS inout} {
    lassign [track_end $port 1] y x
    box [snap5 [expr {$x - 1.0}]]um [snap5 [expr {$y - 0.15}]]um [snap5 $x]um [snap5 [expr {$y + 0.15}]]um
    label $port c metal5
    port make $index
    port $port class $direction
    if {$port eq "VDDA"} { port $port use power }
    if {$port eq "VSS"} { port $port use ground }
    incr index
}

# internal nets that the benches probe
foreach net {sum plate azb azp p1 p2} {
    lassign [track_end $net 0] y x
    box [snap5 $x]um [snap5 [expr {$y - 0.15}]]um [snap5 [expr {$x + 1.0}]]um [snap5 [expr {$y + 0.15}]]um
    label $net c metal5
}

foreach contact $contacts {
    lassign $contact layer x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

select top cell
gds write amplifier.gds
lef write amplifier.lef -toplayer
quit -noprompt
