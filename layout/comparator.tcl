# Comparator layout from the kit's MOS generators, run by make layout in build/layout

set pitch 0.6
set halo 1.0
set pad_size 1.2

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

# Width of a row, from the left edge of its first device to the right edge of its last
proc span {devices} {
    set total -0.6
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

# Single-finger device centred on x y, drain contact on the left. The contacts
# sit further from the gate than the kit's minimum, so that a strap on metal 2
# clears a gate's via pad by the metal 2 space. From 4 um up, via1 covers only
# the quarter of each contact strip at the end where its strap leaves (1 up,
# -1 down), which keeps metal 2 off the rest of the finger.
proc device {name model w l x y left_side right_side} {
    global devcell
    set vias {}
    foreach side [list $left_side $right_side] {
        if {$w < 4} {
            lappend vias 100
        } elseif {$side > 0} {
            # Kept as strings: the kit takes the anchor from the first
            # character, and expr would turn +25 into a centred 25
            lappend vias -25
        } else {
            lappend vias +25
        }
    }
    lassign $vias left right
    set key "$model $w $l $left $right"
    if {![info exists devcell($key)]} {
        set devcell($key) [magic::gencell_makecell sg13g2::$model w $w l $l \
            nf 1 guard 0 doports 0 gate_to_diffcont [reach $model $l] viadrn $left viasrc $right]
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
# side align. Each device entry is {name model w l left gate right sides},
# naming the nets on the left contact, the gate and the right contact, and
# sides gives the direction (1 up, -1 down) in which each is strapped to its
# net's track in the table up or down; it defaults to the row's. An entry
# {gap D} leaves D um. Where two rows face one channel, a strap from the
# upper row must end on a higher track than one from the lower row at the
# same x, unless both carry the same net.
proc row {x y align up down sides devices} {
    global extent
    set wmax 0
    foreach entry $devices {
        if {[lindex $entry 0] ne "gap"} {set wmax [expr {max($wmax, [lindex $entry 2])}]}
    }
    foreach entry $devices {
        lassign $entry name model w l left gate right own
        if {$name eq "gap"} {set x [expr {$x + $model}]; continue}
        if {$own eq ""} {set own $sides}
        lassign $own left_side gate_side right_side
        set w [expr {double($w)}]; set l [expr {double($l)}]
        set yc [expr {$y + $align * ($wmax - $w) / 2}]
        set contact [expr {$l / 2 + [reach $model $l]}]
        set half [expr {$contact + 0.15}]
        set xc [expr {$x + $half}]
        device $name $model $w $l $xc $yc $left_side $right_side
        set extent($name) [list [expr {$xc - $half}] [expr {$yc - $w / 2 - 0.4}] \
            [expr {$xc + $half}] [expr {$yc + $w / 2 + 0.4}]]

        set gate_pad [expr {$yc + $gate_side * ($w / 2 + 0.22)}]
        strap $gate $xc $gate_pad [dict get [expr {$gate_side > 0 ? $up : $down}] $gate]
        foreach net [list $left $right] side [list $left_side $right_side] \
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

# Row centred on the pair axis, x = 0
proc centred_row {y align up down sides devices} {
    row [expr {-[span $devices] / 2}] $y $align $up $down $sides $devices
}

# Single device centred on the output corner's axis
proc corner_row {y up down devices} {
    global corner_x
    row [expr {$corner_x - [span $devices] / 2}] $y 0 $up $down {} $devices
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
# and near um on the side away from y, which is where its far side lies. It
# is tied by a via stack wherever a track of its net crosses its left side. A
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

# Centre of a group of placed devices, from their instances' bounding boxes
proc centroid {names} {
    set sum_x 0; set sum_y 0
    foreach name $names {
        select clear
        select cell $name
        lassign [select bbox] x1 y1 x2 y2
        set sum_x [expr {$sum_x + ($x1 + $x2) / 2.0}]
        set sum_y [expr {$sum_y + ($y1 + $y2) / 2.0}]
    }
    select clear
    set count [llength $names]
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# Exit non-zero before any GDS is written, so that make fails
proc common_centroid {first second} {
    lassign [centroid $first] ax ay
    lassign [centroid $second] bx by
    if {abs($ax - $bx) > 0.003 || abs($ay - $by) > 0.003} {
        puts stderr "comparator: centroid of $first at $ax $ay, of $second at $bx $by"
        exit 1
    }
}

file delete -force comparator.gds
cellname rename "(UNNAMED)" comparator
units microns
drc off

# Every matched pair is placed as a cross quad over two rows, so that
# mirroring about the pair axis (x = 0) exchanges M3 and M4, M5 and M6, M7
# and M8, M11 and M12, and with them INP and INN, N1 and P1. Both halves of
# each device then have their centroid on the axis, midway between the rows.
set pmos_dummy_pair {sg13_hv_pmos 10 1 VDDA VDDA VDDA {1 1 1}}
set pmos_dummy_low {sg13_hv_pmos 10 1 VDDA VDDA VDDA {-1 -1 -1}}
set tail_row {
    {DP5 sg13_hv_pmos 6 2 VDDA VDDA VDDA {1 1 1}}
    {M2A sg13_hv_pmos 6 2 TAIL IBIAS VDDA}
    {M1 sg13_hv_pmos 4 2 IBIAS IBIAS VDDA}
    {M2B sg13_hv_pmos 6 2 VDDA IBIAS TAIL {1 -1 -1}}
    {DP6 sg13_hv_pmos 6 2 VDDA VDDA VDDA {1 1 1}}
}
set pair_top [list [list DP1 {*}$pmos_dummy_pair] \
    {M3A sg13_hv_pmos 10 1 N1 INP TAIL {-1 1 1}} \
    {M3B sg13_hv_pmos 10 1 N1 INP TAIL {-1 1 1}} \
    {gap 1.2} \
    {M4A sg13_hv_pmos 10 1 TAIL INN P1 {1 1 -1}} \
    {M4B sg13_hv_pmos 10 1 TAIL INN P1 {1 1 -1}} \
    [list DP2 {*}$pmos_dummy_pair]]
set pair_bottom [list [list DP3 {*}$pmos_dummy_low] \
    {M4C sg13_hv_pmos 10 1 TAIL INN P1 {-1 -1 1}} \
    {M4D sg13_hv_pmos 10 1 TAIL INN P1 {-1 -1 1}} \
    {gap 1.2} \
    {M3C sg13_hv_pmos 10 1 N1 INP TAIL {1 -1 -1}} \
    {M3D sg13_hv_pmos 10 1 N1 INP TAIL {1 -1 -1}} \
    [list DP4 {*}$pmos_dummy_low]]
set mirror_row {
    {DP7 sg13_hv_pmos 2.1 0.7 VDDA VDDA VDDA {1 1 1}}
    {M9A sg13_hv_pmos 2.1 0.7 VDDA D2 D2 {1 -1 -1}}
    {M10A sg13_hv_pmos 2.1 0.7 VDDA D2 OUT2 {1 -1 -1}}
    {M10B sg13_hv_pmos 2.1 0.7 OUT2 D2 VDDA {-1 -1 1}}
    {M9B sg13_hv_pmos 2.1 0.7 D2 D2 VDDA {-1 -1 1}}
    {DP8 sg13_hv_pmos 2.1 0.7 VDDA VDDA VDDA {1 1 1}}
}
set nmos_dummy {sg13_hv_nmos 1 3 VSSA VSSA VSSA {1 1 1}}
set loads_top [list [list DN1 {*}$nmos_dummy] \
    {M5A sg13_hv_nmos 1 3 N1 N1 VSSA {-1 -1 1}} \
    {M7A sg13_hv_nmos 0.67 3 N1 P1 VSSA {-1 -1 1}} \
    {M12A sg13_hv_nmos 1 1 OUT2 N1 VSSA {1 -1 1}} \
    {M11A sg13_hv_nmos 1 1 VSSA P1 D2 {1 -1 1}} \
    {M8A sg13_hv_nmos 0.67 3 VSSA N1 P1 {1 -1 -1}} \
    {M6A sg13_hv_nmos 1 3 VSSA P1 P1 {1 -1 -1}} \
    [list DN2 {*}$nmos_dummy]]
set nmos_dummy_low {sg13_hv_nmos 1 3 VSSA VSSA VSSA {-1 -1 -1}}
set loads_bottom [list [list DN3 {*}$nmos_dummy_low] \
    {M6B sg13_hv_nmos 1 3 VSSA P1 P1 {-1 1 1}} \
    {M8B sg13_hv_nmos 0.67 3 VSSA N1 P1 {-1 1 1}} \
    {M11B sg13_hv_nmos 1 1 VSSA P1 D2 {-1 1 -1}} \
    {M12B sg13_hv_nmos 1 1 OUT2 N1 VSSA {-1 1 -1}} \
    {M7B sg13_hv_nmos 0.67 3 N1 P1 VSSA {1 1 -1}} \
    {M5B sg13_hv_nmos 1 3 N1 N1 VSSA {1 1 -1}} \
    [list DN4 {*}$nmos_dummy_low]]

# Output inverters, stacked in the corner right of the pair's well from the
# bottom up: M13, M14, M16, M15. OUT2 and OUT3 share the channel between M13
# and M14, VSSD the one between M14 and M16, and OUT3 and COMP the one
# between M16 and M15, which keeps OUT3 short.
set level_p {{M13 sg13_hv_pmos 6 0.45 OUT3 OUT2 VDDD {1 1 -1}}}
set level_n {{M14 sg13_hv_nmos 0.5 0.45 OUT3 OUT2 VSSD {-1 -1 1}}}
set logic_n {{M16 sg13_lv_nmos 0.5 0.13 COMP OUT3 VSSD {1 1 -1}}}
set logic_p {{M15 sg13_lv_pmos 1 0.13 COMP OUT3 VDDD {-1 -1 1}}}

# Rows and channels, from the top down
set tail_y 0
set top_channel [tracks [expr {$tail_y + [clear 6]}] 1 {VDDA}]
set tail_below [tracks [expr {$tail_y - [clear 6]}] -1 {IBIAS - TAIL}]
set pair_above [tracks [expr {$tail_y - [clear 6]}] -1 {IBIAS - TAIL VDDA INP INN}]
dict set pair_above INN [dict get $pair_above INP]
set top_y [expr {[dict get $pair_above INP] - [clear 10]}]

set middle_channel [tracks [expr {$top_y - [clear 10]}] -1 {N1 - P1}]
set bottom_y [expr {[dict get $middle_channel P1] - [clear 10]}]

set gate_channel [tracks [expr {$bottom_y - [clear 10]}] -1 {TAIL INP INN VDDA}]
set mirror_y [expr {[dict get $gate_channel VDDA] - [clear 2.1]}]

# Between the mirror row and the loads, the well of the one and the
# substrate ring of the other
set mirror_below [tracks [expr {$mirror_y - [clear 2.1]}] -1 {D2 - OUT2}]
set well_bottom [expr {$mirror_y - 1.05 - 0.4 - 0.75}]
set loads_ring_top [expr {$well_bottom - 0.77 - 0.62 - 0.4}]
set loads_above [dict create VSSA [expr {$loads_ring_top - 0.6}] \
    D2 [dict get $mirror_below D2] OUT2 [dict get $mirror_below OUT2]]
set loads_top_y [expr {[dict get $loads_above VSSA] - [clear 1]}]

set loads_upper [tracks [expr {$loads_top_y - [clear 1]}] -1 {P1 - N1}]
set loads_lower [tracks [expr {[dict get $loads_upper N1] - $pitch}] -1 {N1 - P1}]
set loads_bottom_y [expr {[dict get $loads_lower P1] - [clear 1]}]
set loads_below [tracks [expr {$loads_bottom_y - [clear 1]}] -1 {D2 VSSA}]
dict set loads_below OUT2 [dict get $loads_below D2]
set loads_ring_bottom [expr {[dict get $loads_below VSSA] - 0.6}]

# The corner starts NW.f1 (0.62 um) above the loads' substrate ring. Between
# the NMOS and the PMOS of one inverter, 7.3 um leave that space between the
# well and the NMOS ring.
set corner_x 14.8
set level_ring_bottom [expr {$loads_ring_top + 0.15 + 0.62 + 0.77 + 0.2}]
set level_below [tracks [expr {$level_ring_bottom + 0.6}] 1 {VDDD}]
set level_p_y [expr {[dict get $level_below VDDD] + [clear 6]}]
set level_channel [tracks [expr {$level_p_y + [clear 6]}] 1 {OUT2 - OUT3}]
set level_n_y [expr {max([dict get $level_channel OUT3] + [clear 0.5], $level_p_y + 7.3)}]
set level_above [tracks [expr {$level_n_y + [clear 0.5]}] 1 {VSSD VSSA}]
set level_ring_top [expr {[dict get $level_above VSSA] + 0.6}]

set logic_ring_bottom [expr {$level_ring_top + 1.0}]
set logic_below [tracks [expr {$logic_ring_bottom + 0.6}] 1 {VSSA VSSD}]
set logic_n_y [expr {[dict get $logic_below VSSD] + [clear 0.5]}]
set logic_channel [tracks [expr {$logic_n_y + [clear 0.5]}] 1 {OUT3 COMP}]
set logic_p_y [expr {max([dict get $logic_channel COMP] + [clear 1], $logic_n_y + 4.6)}]
set logic_above [tracks [expr {$logic_p_y + [clear 1]}] 1 {VDDD}]
set logic_ring_top [expr {[dict get $logic_above VDDD] + 0.6}]

centred_row $tail_y 0 $top_channel $tail_below {-1 -1 1} $tail_row
centred_row $top_y 0 $pair_above $middle_channel {} $pair_top
centred_row $bottom_y 0 $middle_channel $gate_channel {} $pair_bottom
centred_row $mirror_y 0 $gate_channel $mirror_below {} $mirror_row
centred_row $loads_top_y 1 $loads_above $loads_upper {} $loads_top
centred_row $loads_bottom_y -1 $loads_lower $loads_below {} $loads_bottom

corner_row $level_p_y $level_channel $level_below $level_p
corner_row $level_n_y $level_above $level_channel $level_n
corner_row $logic_n_y $logic_channel $logic_below $logic_n
corner_row $logic_p_y $logic_above $logic_channel $logic_p

# Matched pairs
common_centroid {M3A M3B M3C M3D} {M4A M4B M4C M4D}
common_centroid {M5A M5B} {M6A M6B}
common_centroid {M7A M7B} {M8A M8B}
common_centroid {M11A M11B} {M12A M12B}
common_centroid {M9A M9B} {M10A M10B}
common_centroid {M1} {M2A M2B}

# Wells and tap rings
set pmos_all {DP1 DP3 DP5 DP6 DP7 DP8}
ring hvnwell_draw VDDA $pmos_all 1.2 0.75 [expr {[dict get $top_channel VDDA] + 0.6}]
ring hvsubconn_guard_draw VSSA {DN1 DN2 DN3 DN4} 1.2 \
    [expr {$loads_ring_top - [lindex [extent_of {DN1}] 3]}] $loads_ring_bottom
ring hvnwell_draw VDDD M13 1 0.75 $level_ring_bottom
ring hvsubconn_guard_draw VSSA M14 1 0.75 $level_ring_top
ring subconn_guard_draw VSSA M16 1 0.75 $logic_ring_bottom
ring nwell_draw VDDD M15 1 0.75 $logic_ring_top

# Spines on metal 4, each at a fixed offset from the pair axis. Mirrored
# nets take mirrored places. A spine joins the tracks of its net between
# its ends (top and bottom, in um), and one that ends at the cell's edge
# stops on its port's pad.
set spine_in 2.4
set spine_first 4.8
set spine_second 1.2
set spines [list \
    INP -$spine_in top [dict get $gate_channel INP] \
    INN $spine_in top [dict get $gate_channel INN] \
    IBIAS 0 top [dict get $pair_above IBIAS] \
    VDDA -7.2 top [dict get $top_channel VDDA] \
    TAIL 0 [dict get $pair_above TAIL] [dict get $gate_channel TAIL] \
    N1 -$spine_first [dict get $middle_channel N1] [dict get $loads_lower N1] \
    P1 $spine_first [dict get $middle_channel P1] [dict get $loads_lower P1] \
    D2 -$spine_second [dict get $mirror_below D2] [dict get $loads_below D2] \
    OUT2 $spine_second [dict get $mirror_below OUT2] [dict get $loads_below OUT2] \
    VSSA -3.6 [dict get $loads_below VSSA] bottom \
    OUT2 [expr {$corner_x - 2.4}] [dict get $level_channel OUT2] [dict get $mirror_below OUT2] \
    OUT3 $corner_x [dict get $logic_channel OUT3] [dict get $level_channel OUT3] \
    VSSD [expr {$corner_x - 1.5}] top [dict get $level_above VSSD] \
    VDDD [expr {$corner_x + 1.5}] top [dict get $level_below VDDD] \
    VSSA [expr {$corner_x - 3.0}] [dict get $logic_below VSSA] [dict get $loads_above VSSA]]

# Metal 3 tracks, each from its first strap, tie or spine to its last, and
# at least 0.8 um long for the minimum metal 3 area
foreach key [array names track] {
    lassign [split $key ,] net y
    set xs $track($key)
    set index 0
    foreach {name x top bottom} $spines {
        set high [expr {$top eq "top" ? 1e9 : $top}]
        set low [expr {$bottom eq "bottom" ? -1e9 : $bottom}]
        if {$name eq $net && $y <= $high + 0.01 && $y >= $low - 0.01} {
            lappend xs $x
            cut via3 $x $y
            lappend joined($index) $y
        }
        incr index
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.25}]
    set x2 [expr {max([lindex $xs end] + 0.25, $x1 + 0.8)}]
    rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Outline: everything drawn so far, with a halo that keeps every well off the edge
select top cell
lassign [select bbox] left bottom right top
select clear
set left [snap [expr {$left - $halo}]]
set right [snap [expr {$right + $halo}]]
set bottom [snap [expr {$bottom - $halo}]]
set top [snap [expr {$top + $halo}]]

set index 0
foreach {name x high low} $spines {
    set ends [lsort -real $joined($index)]
    set y1 [expr {[lindex $ends 0] - 0.25}]
    set y2 [expr {[lindex $ends end] + 0.25}]
    set half [expr {$pad_size / 2}]
    if {$high eq "top"} {
        set y2 $top
        set pad($name) [list [expr {$x - $half}] [expr {$top - $pad_size}] [expr {$x + $half}] $top]
    }
    if {$low eq "bottom"} {
        set y1 $bottom
        set pad($name) [list [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + $pad_size}]]
    }
    rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    incr index
}

# COMP leaves on its own track to the right edge, which keeps it short
set comp_y [dict get $logic_channel COMP]
set pad(COMP) [list [expr {$right - $pad_size}] [expr {$comp_y - $pad_size / 2}] $right [expr {$comp_y + $pad_size / 2}]]
rect m3 [expr {$corner_x - 1}] [expr {$comp_y - 0.1}] [expr {$right - $pad_size / 2}] [expr {$comp_y + 0.1}]

# Ports: pads of metal 3 and 4 on the edge, in the schematic's order, each
# with a via3 array under its label
set index 1
foreach name {INP INN COMP IBIAS VDDA VSSA VDDD VSSD} {
    lassign $pad($name) x1 y1 x2 y2
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c metal4
    select area label
    port make $index
    select clear
    incr index
}

# Abutment box, written as prBoundary
box values $left $bottom $right $top
units internal
property FIXED_BBOX [box values]
units microns

select top cell
writeall force
gds write comparator
quit -noprompt
