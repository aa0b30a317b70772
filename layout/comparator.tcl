# Comparator layout from the kit's MOS generators, run by make layout in build/layout

set pitch 0.6
set ports {INP INN COMP IBIAS VDDA VSSA VDDD VSSD}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Gate to contact centre. The output inverters (l under 0.5 um) get more, to
# open the space between their gate and drain straps, whose coupling loads
# OUT2 and OUT3 through the Miller effect.
proc reach {model {l 1}} {
    if {$l < 0.5} {return [expr {[string match *_lv_* $model] ? 0.55 : 0.45}]}
    return [expr {[string match *_lv_* $model] ? 0.36 : 0.25}]
}

# Distance from the centre line of a row of devices up to w wide to its first track
proc clear {w} {
    return [expr {$w / 2.0 + 0.82}]
}

# Width that row gives a list of devices
proc span {devices} {
    set total 0
    foreach entry $devices {
        lassign $entry name model w l
        if {$name eq "gap"} {
            set total [expr {$total + $model}]
        } else {
            set total [expr {$total + double($l) + 2 * ([reach $model $l] + 0.15) + 0.6}]
        }
    }
    return $total
}

# Tracks of a channel: nets from y0 onwards, pitch apart in direction (1 up,
# -1 down); a net "-" leaves its place empty
proc tracks {y0 direction nets} {
    global pitch
    set table {}
    set index 0
    foreach net $nets {
        if {$net ne "-"} {dict set table $net [expr {$y0 + $direction * $pitch * $index}]}
        incr index
    }
    return $table
}

# Single-finger device centred on x y. The contacts sit further from the gate
# than the kit's minimum, so that a drain or source strap on metal 2 clears a
# gate's via pad by the metal 2 space. From 4 um up, via1 covers only the
# quarter of each drain and source strip at the end where its strap leaves
# (side), which keeps metal 2 off the rest of the finger.
proc device {name model w l x y side} {
    global devcell
    set vias 100
    if {$w >= 4 && $side > 0} {set vias -25}
    if {$w >= 4 && $side < 0} {set vias +25}
    set key "$model $w $l $vias"
    if {![info exists devcell($key)]} {
        set devcell($key) [magic::gencell_makecell sg13g2::$model w $w l $l \
            nf 1 guard 0 gate_to_diffcont [reach $model $l] viasrc $vias viadrn $vias]
    }
    getcell $devcell($key) child 0 0 parent [snap $x] [snap $y]
    identify $name
}

# Metal 2 strap from a terminal at y0 to the track of net at y1
proc strap {net x y0 y1} {
    global track
    set end [expr {$y1 + ($y1 > $y0 ? 0.15 : -0.15)}]
    rect m2 [expr {$x - 0.1}] [expr {min($y0, $end)}] [expr {$x + 0.1}] [expr {max($y0, $end)}]
    cut via2 $x $y1
    lappend track($net,[snap $y1]) $x
}

# A row of devices from x rightwards, on centre line y, with edges aligned on
# side align. Each device entry is {name model w l drain gate source sides},
# where sides gives the direction (1 up, -1 down) in which each of the three
# terminals is strapped to its net's track in the table up or down, and
# defaults to the row's. The drain and source straps clear a gate pad, so
# any terminal can pass one. An entry {gap D} leaves D um.
proc row {y x align up down sides devices} {
    global extent
    set wmax 0
    foreach entry $devices {
        if {[lindex $entry 0] ne "gap"} {set wmax [expr {max($wmax, [lindex $entry 2])}]}
    }
    foreach entry $devices {
        lassign $entry name model w l drain gate source own
        if {$name eq "gap"} {set x [expr {$x + $model}]; continue}
        if {$own eq ""} {set own $sides}
        lassign $own drain_side gate_side source_side
        set w [expr {double($w)}]; set l [expr {double($l)}]
        set yc [expr {$y + $align * ($wmax - $w) / 2}]
        set contact [expr {$l / 2 + [reach $model $l]}]
        set half [expr {$contact + 0.15}]
        set xc [expr {$x + $half}]
        device $name $model $w $l $xc $yc $drain_side
        set extent($name) [list [expr {$xc - $half}] [expr {$yc - $w / 2 - 0.4}] \
            [expr {$xc + $half}] [expr {$yc + $w / 2 + 0.4}]]

        set gate_pad [expr {$yc + $gate_side * ($w / 2 + 0.22)}]
        strap $gate $xc $gate_pad [dict get [expr {$gate_side > 0 ? $up : $down}] $gate]
        foreach net [list $drain $source] side [list $drain_side $source_side] \
                at [list [expr {$xc - $contact}] [expr {$xc + $contact}]] {
            set start [expr {$w >= 4 ? $yc + $side * ($w / 2 - 0.5) : $yc}]
            strap $net $at $start [dict get [expr {$side > 0 ? $up : $down}] $net]
        }

        # The unused gate pad is too small for metal 2 alone
        set far_pad [expr {2 * $yc - $gate_pad}]
        rect m2 [expr {$xc - 0.1}] $far_pad [expr {$xc + 0.1}] [expr {$far_pad - $gate_side * 0.8}]
        set x [expr {$xc + $half + 0.6}]
    }
}

proc extent_of {names} {
    global extent
    lassign $extent([lindex $names 0]) x1 y1 x2 y2
    foreach name $names {
        lassign $extent($name) a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Tap ring from the kit's procedure around some devices, side um beside them
# and near um on the side towards y, which is where its far side lies. It is
# tied by a via stack wherever a track of its net crosses its left side. A
# thick-oxide ring's diffusion is widened inwards to 0.4 um, because the
# marker that Magic grows over a bare ring is narrower than TGO.f allows.
proc ring {draw net names side near y} {
    global track
    lassign [extent_of $names] x1 y1 x2 y2
    set x1 [expr {$x1 - $side}]; set x2 [expr {$x2 + $side}]
    if {$y < $y1} {set y1 $y; set y2 [expr {$y2 + $near}]} else {set y2 $y; set y1 [expr {$y1 - $near}]}
    set thick {hvnwell_draw hvnsd hvsubconn_guard_draw hvpsd}
    if {[dict exists $thick $draw]} {
        set diffusion [dict get $thick $draw]
        rect $diffusion [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.25}]
        rect $diffusion [expr {$x1 - 0.15}] [expr {$y2 - 0.25}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
        rect $diffusion [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.25}] [expr {$y2 + 0.15}]
        rect $diffusion [expr {$x2 - 0.25}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    }
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    sg13g2::$draw

    foreach key [array names track $net,*] {
        set ty [lindex [split $key ,] 1]
        if {$ty > $y1 + 0.5 && $ty < $y2 - 0.5} {
            rect m1 [expr {$x1 - 0.25}] [expr {$ty - 0.15}] [expr {$x1 + 0.25}] [expr {$ty + 0.15}]
            rect m2 [expr {$x1 - 0.25}] [expr {$ty - 0.15}] [expr {$x1 + 0.25}] [expr {$ty + 0.15}]
            cut via1 $x1 $ty
            cut via2 $x1 $ty
            lappend track($key) $x1
        }
    }
}

file delete -force comparator.gds
cellname rename "(UNNAMED)" comparator
units microns
drc off

# The second stage and the output inverters stand in columns, PMOS over
# NMOS, and every column joins drains or gates of one net across the channel
# between them. OUT2, OUT3, COMP and D2 are then short tracks in that channel,
# because these nodes carry little current and each fF on OUT2 costs about
# 1.5 ns of decision lag at ss_cold. The PMOS column pitch is widened to the
# NMOS one.
set stage_p {
    {M15 sg13_lv_pmos 1 0.13 COMP OUT3 VDDD}
    {gap 3.5}
    {M13 sg13_hv_pmos 2 0.45 OUT3 OUT2 VDDD}
    {gap 5.45}
    {DP7 sg13_hv_pmos 2.1 0.7 VDDA VDDA VDDA {1 1 1}}
    {gap 0.3}
    {M9A sg13_hv_pmos 2.1 0.7 D2 D2 VDDA {-1 1 1}}
    {gap 0.3}
    {M10A sg13_hv_pmos 2.1 0.7 OUT2 D2 VDDA {-1 1 1}}
    {gap 0.3}
    {M10B sg13_hv_pmos 2.1 0.7 OUT2 D2 VDDA {-1 1 1}}
    {gap 0.3}
    {M9B sg13_hv_pmos 2.1 0.7 D2 D2 VDDA {-1 1 1}}
    {gap 0.3}
    {DP8 sg13_hv_pmos 2.1 0.7 VDDA VDDA VDDA {1 1 1}}
}
set stage_n {
    {M16 sg13_lv_nmos 0.5 0.13 COMP OUT3 VSSD {1 1 -1}}
    {gap 3.5}
    {M14 sg13_hv_nmos 0.5 0.45 OUT3 OUT2 VSSD {1 1 -1}}
    {gap 5.3}
    {DN3 sg13_hv_nmos 1 1 VSSA VSSA VSSA {-1 -1 -1}}
    {M11A sg13_hv_nmos 1 1 D2 P1 VSSA}
    {M12A sg13_hv_nmos 1 1 OUT2 N1 VSSA}
    {M12B sg13_hv_nmos 1 1 OUT2 N1 VSSA}
    {M11B sg13_hv_nmos 1 1 D2 P1 VSSA}
    {DN4 sg13_hv_nmos 1 1 VSSA VSSA VSSA {-1 -1 -1}}
    {gap 0.6}
}
set loads_n {
    {DN1 sg13_hv_nmos 1 3 VSSA VSSA VSSA {-1 -1 -1}}
    {M5A sg13_hv_nmos 1 3 N1 N1 VSSA}
    {M6A sg13_hv_nmos 1 3 P1 P1 VSSA}
    {M7A sg13_hv_nmos 0.67 3 N1 P1 VSSA}
    {M8A sg13_hv_nmos 0.67 3 P1 N1 VSSA}
    {M8B sg13_hv_nmos 0.67 3 P1 N1 VSSA}
    {M7B sg13_hv_nmos 0.67 3 N1 P1 VSSA}
    {M6B sg13_hv_nmos 1 3 P1 P1 VSSA}
    {M5B sg13_hv_nmos 1 3 N1 N1 VSSA}
    {DN2 sg13_hv_nmos 1 3 VSSA VSSA VSSA {-1 -1 -1}}
}

# input pair ABBA over BAAB, with the tail mirror beside its lower row
set dummy_p {sg13_hv_pmos 10 1 VDDA VDDA VDDA}
set a {sg13_hv_pmos 10 1 N1 INP TAIL}
set b {sg13_hv_pmos 10 1 P1 INN TAIL}
set pair_top [list [list DP1 {*}$dummy_p] [list M3A {*}$a] [list M4A {*}$b] \
    [list M4B {*}$b] [list M3B {*}$a] [list DP2 {*}$dummy_p]]
set pair_bottom [list [list DP3 {*}$dummy_p {1 1 1}] [list M4C {*}$b] [list M3C {*}$a] \
    [list M3D {*}$a] [list M4D {*}$b] [list DP4 {*}$dummy_p {1 1 1}] {gap 1} \
    {DP5 sg13_hv_pmos 6 2 VDDA VDDA VDDA {1 1 1}} \
    {M2A sg13_hv_pmos 6 2 TAIL IBIAS VDDA} \
    {M1 sg13_hv_pmos 4 2 IBIAS IBIAS VDDA} \
    {M2B sg13_hv_pmos 6 2 TAIL IBIAS VDDA} \
    {DP6 sg13_hv_pmos 6 2 VDDA VDDA VDDA {1 1 1}}]

# NMOS row, the tracks below it and those of the channel above it. Over the
# loads the channel holds N1, P1 and the input pair's lower gates, and at the
# same heights over the second stage its own nets, ordered so that no two
# neighbours run side by side. Nets that share a height stay apart in x.
set x0 2
set nmos_y 10
set nmos_below [tracks [expr {$nmos_y - [clear 1]}] -1 {N1 - P1 - VSSA VSSD}]
set channel [tracks [expr {$nmos_y + [clear 1]}] 1 {N1 - P1 INP INN IBIAS}]
set stage_channel [tracks [expr {$nmos_y + [clear 1]}] 1 {COMP OUT2 OUT3 D2}]
row $nmos_y $x0 1 $stage_channel $nmos_below {1 -1 -1} $stage_n
row $nmos_y [expr {$x0 + [span $stage_n]}] 1 $channel $nmos_below {1 -1 -1} $loads_n

# second stage and output PMOS
set stage_y [expr {$nmos_y + 5.4}]
set stage_above [tracks [expr {$stage_y + [clear 2]}] 1 {D2 VDDA VDDD}]
row $stage_y $x0 -1 $stage_above $stage_channel {-1 -1 1} $stage_p

# input pair and tail mirror, centred over the loads
lassign [extent_of {DN1 DN2}] left - right -
set pair_x [expr {($left + $right - [span $pair_top] + 0.6) / 2}]
set bottom_y [expr {$nmos_y + 9.5}]
set bottom_above [tracks [expr {$bottom_y + [clear 10]}] 1 {N1 TAIL P1 VDDA IBIAS}]
row $bottom_y $pair_x 1 $bottom_above $channel {1 -1 1} $pair_bottom
set top_y [expr {$bottom_y + 2 * [clear 10] + $pitch * 9}]
set top_below [tracks [expr {$top_y - [clear 10]}] -1 {N1 TAIL P1 VDDA}]
set top_above [tracks [expr {$top_y + [clear 10]}] 1 {INP INN VDDA}]
row $top_y $pair_x 1 $top_above $top_below {-1 1 -1} $pair_top

# wells and tap rings
set stage_top [expr {$stage_y + [clear 2] + 2}]
ring nwell_draw VDDD M15 1 0.75 $stage_top
ring hvnwell_draw VDDD M13 1.2 0.75 $stage_top
ring hvnwell_draw VDDA {DP7 DP8} 1.2 0.75 $stage_top
ring hvnwell_draw VDDA {DP1 DP3 DP6} 1.2 0.75 [expr {$top_y + [clear 10] + 2}]
set nmos_bottom [expr {$nmos_y - [clear 1] - 3.5}]
ring subconn_guard_draw VSSA M16 1 0.75 $nmos_bottom
ring hvsubconn_guard_draw VSSA {M14 DN2} 1.2 0.75 $nmos_bottom

# One metal 4 spine for each net, near the mean of its straps and at least
# 2 um from the next, joins every metal 3 track of that net
foreach key [array names track] {
    lassign [split $key ,] net y
    lappend strap_x($net) {*}$track($key)
}
foreach net [array names strap_x] {
    lappend order [list [expr {[tcl::mathop::+ {*}$strap_x($net)] / [llength $strap_x($net)]}] $net]
}
set x -1e9
foreach entry [lsort -real -index 0 $order] {
    lassign $entry centre net
    set x [snap [expr {max($centre, $x + 2)}]]
    set ends {}
    foreach key [array names track $net,*] {
        set y [lindex [split $key ,] 1]
        set xs [lsort -real [concat $track($key) $x]]
        set x1 [expr {min([lindex $xs 0] - 0.25, $x - 0.4)}]
        set x2 [expr {max([lindex $xs end] + 0.25, $x + 0.4)}]
        rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        cut via3 $x $y
        lappend ends $y
    }
    set ends [lsort -real $ends]
    rect m4 [expr {$x - 0.15}] [expr {[lindex $ends 0] - 0.25}] [expr {$x + 0.15}] [expr {[lindex $ends end] + 0.25}]
    label $net c metal4
    set index [lsearch $ports $net]
    if {$index >= 0} {port make [expr {$index + 1}]}
}

select top cell
writeall force
gds write comparator
quit -noprompt
