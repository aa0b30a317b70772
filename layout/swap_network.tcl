# Swap network layout, run by magic -dnull in build/layout

drc off
units microns
set rules $sg13g2::ruleset

# Coordinates in um, rounded to the 5 nm grid
proc set_box {x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box values {*}$corners
}

proc paint_box {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procedures work in internal units
proc via {kind x y args} {
    set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::${kind}_draw {*}$args
    units microns
}

# Geometry
set w 0.6
set l 0.45
set pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
set diff_end [expr {[dict get $rules contact_size] / 2 + [dict get $rules diff_surround]}]
set pad_rise [expr {$w / 2 + [dict get $rules gate_to_polycont]}]
set well_margin 0.62
set row_gap 1.4
set tap_gap 0.5

# The generator centres a cell between its far poly end and its gate contact,
# so the channel sits this far from the cell origin, away from the contact.
set contact_reach [expr {[dict get $rules gate_to_polycont] + [dict get $rules contact_size] / 2 \
    + [dict get $rules poly_surround]}]
set shift [expr {($contact_reach - [dict get $rules gate_extension]) / 2}]

set y_n 0.0
set y_p [expr {$y_n + $w + $row_gap}]
set dummy_x [expr {2.5 * $pitch + 2 * $diff_end + 0.3}]
set edge [expr {$dummy_x + $pitch / 2 + $diff_end}]
set tap_n [expr {$y_n - $w / 2 - $tap_gap - 0.15}]
set tap_p [expr {$y_p + $w / 2 + $tap_gap + 0.15}]

# Devices, gate contacts facing the buses between the rows
load swap_network_parts -silent
box values 0 0 0 0
set common [list w $w l $l guard 0 viagate 0 doports 0]
set nmos [magic::gencell_makecell sg13g2::sg13_hv_nmos {*}$common nf 4 topc 1 botc 0]
set pmos [magic::gencell_makecell sg13g2::sg13_hv_pmos {*}$common nf 4 topc 0 botc 1]
set nmos_dummy [magic::gencell_makecell sg13g2::sg13_hv_nmos {*}$common nf 1 topc 1 botc 0 \
    viasrc 0 viadrn 0]
set pmos_dummy [magic::gencell_makecell sg13g2::sg13_hv_pmos {*}$common nf 1 topc 0 botc 1 \
    viasrc 0 viadrn 0]

# Placement. Both rows run RAMP|INP|VIN|INN|RAMP in diffusion, with gates
# M1 M5 M3 M7 (NMOS) and M2 M6 M4 M8 (PMOS). The two swap states interleave,
# and mirroring the rows about their centre maps one state onto the other
# with INP and INN exchanged.
getcell $nmos child 0 0 parent 0 [expr {$y_n + $shift}]
getcell $pmos child 0 0 parent 0 [expr {$y_p - $shift}]
foreach x [list -$dummy_x $dummy_x] {
    getcell $nmos_dummy child 0 0 parent $x [expr {$y_n + $shift}]
    getcell $pmos_dummy child 0 0 parent $x [expr {$y_p - $shift}]
}

# Substrate tap (VSSA)
set_box -[expr {$edge - 0.2}] [expr {$tap_n - 0.08}] [expr {$edge - 0.2}] [expr {$tap_n + 0.08}]
sg13g2::hvsubconn_draw
paint_box m1 -$edge [expr {$tap_n - 0.15}] $edge [expr {$tap_n + 0.15}]

# Well tap (VDDA) and well
paint_box hvnsc -[expr {$edge - 0.2}] [expr {$tap_p - 0.08}] [expr {$edge - 0.2}] [expr {$tap_p + 0.08}]
paint_box hvnsd -[expr {$edge - 0.13}] [expr {$tap_p - 0.15}] [expr {$edge - 0.13}] [expr {$tap_p + 0.15}]
paint_box m1 -$edge [expr {$tap_p - 0.15}] $edge [expr {$tap_p + 0.15}]
paint_box nwell -[expr {$edge + $well_margin}] [expr {$y_p - $w / 2 - $well_margin}] \
    [expr {$edge + $well_margin}] [expr {$tap_p + 0.15 + $well_margin}]

# Dummies tied to their rail
foreach x [list -$dummy_x $dummy_x] {
    set x1 [expr {$x - $pitch / 2 - $diff_end}]
    set x2 [expr {$x + $pitch / 2 + $diff_end}]
    paint_box m1 $x1 $tap_n $x2 [expr {$y_n + $pad_rise + 0.08}]
    paint_box m1 $x1 [expr {$y_p - $pad_rise - 0.08}] $x2 $tap_p
}

# Gate buses: SW_B on metal1, SW on metal2
set pad_n [expr {$y_n + $pad_rise}]
set pad_p [expr {$y_p - $pad_rise}]
set bus_b [expr {$pad_n + 0.43}]
set bus_sw [expr {$bus_b + 0.3}]
set bus_end [expr {2 * $pitch}]
paint_box m1 -$bus_end [expr {$bus_b - 0.13}] $bus_end [expr {$bus_b + 0.13}]
paint_box m2 -$bus_end [expr {$bus_sw - 0.13}] $bus_end [expr {$bus_sw + 0.13}]

# Gate stubs: M1 M3 M6 M8 to SW_B, M5 M7 M2 M4 to SW. Pads with a via
# take the kit's minimum metal1 area.
foreach k {0 1 2 3} nmos_gate {SW_B SW SW_B SW} {
    set x [expr {($k - 1.5) * $pitch}]
    if {$nmos_gate eq "SW_B"} {
        paint_box m1 [expr {$x - 0.1}] $pad_n [expr {$x + 0.1}] $bus_b
        via via1 $x $pad_p horz 2 0.09
        paint_box m2 [expr {$x - 0.1}] $bus_sw [expr {$x + 0.1}] $pad_p
    } else {
        via via1 $x $pad_n horz 2 0.09
        paint_box m2 [expr {$x - 0.1}] $pad_n [expr {$x + 0.1}] $bus_sw
        paint_box m1 [expr {$x - 0.1}] $bus_b [expr {$x + 0.1}] $pad_p
    }
}

# Source and drain straps on metal3, RAMP closed above the PMOS row. The
# metal2 under each via2 is lengthened away from the gates to reach the
# minimum metal2 area.
set ramp_y [expr {$tap_p - 0.1}]
foreach k {0 1 2 3 4} {
    set x [expr {($k - 2) * $pitch}]
    via via2 $x $y_n
    via via2 $x $y_p
    paint_box m2 [expr {$x - 0.1}] [expr {$y_n - 0.5}] [expr {$x + 0.1}] $y_n
    paint_box m2 [expr {$x - 0.1}] $y_p [expr {$x + 0.1}] [expr {$y_p + 0.5}]
    set top [expr {$k == 0 || $k == 4 ? $ramp_y + 0.15 : $y_p + 0.1}]
    paint_box m3 [expr {$x - 0.145}] [expr {$y_n - 0.1}] [expr {$x + 0.145}] $top
}
paint_box m3 -[expr {2 * $pitch + 0.145}] [expr {$ramp_y - 0.15}] \
    [expr {2 * $pitch + 0.145}] [expr {$ramp_y + 0.15}]

# Flat top cell and ports, in the schematic's order
flatten swap_network
load swap_network
set middle [expr {($y_n + $y_p) / 2}]
set ports [list \
    RAMP m3 0 $ramp_y \
    VIN m3 0 $middle \
    INP m3 -$pitch $middle \
    INN m3 $pitch $middle \
    SW m2 [expr {-1.5 * $pitch}] $bus_sw \
    SW_B m1 [expr {1.5 * $pitch}] $bus_b \
    VDDA m1 [expr {$edge - 0.1}] $tap_p \
    VSSA m1 [expr {$edge - 0.1}] $tap_n]
set index 1
foreach {name layer x y} $ports {
    set_box $x $y $x $y
    label $name c $layer
    select area label
    port make $index
    incr index
}

save swap_network
gds write swap_network
quit -noprompt
