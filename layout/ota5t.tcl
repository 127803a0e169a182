#---------------------------------------------------------------------
# ota5t.tcl  Drawn error OTA, matched arrays in common centroid
#---------------------------------------------------------------------

set gds_out [expr {[info exists ::env(GDS_OUT)] ? $::env(GDS_OUT) : "build/gds/ota5t.gds"}]

#----------------------------------------------------------------
# Drawing rules
#----------------------------------------------------------------
set row_extra    0.90   ;# row pitch less W
set via_size     0.26
set via_overhang 0.05   ;# metal past a via, for the wide enclosure side
set via2_size    0.32
set via3_size    0.32
set track_width  0.40   ;# metal3
set track_pitch  0.80
set strap_offset 0.50   ;# drain and source straps about the row middle
set tie_height   1.00
set band         0.41   ;# tap band width
set tap_gap      0.60   ;# tap band to diffusion and poly
set well_margin  0.20
set well_gap     1.50   ;# nmos ring to nwell
set bus_width    0.40
set bus_pitch    1.00
set bus_gap      1.00

#----------------------------------------------------------------
# Devices
#----------------------------------------------------------------
# Nets of each device as drawn: {left gate right}
set units {
    p1a1 {tail inp  p1s}
    p1a2 {p1s  inp  p1x}
    p1b  {p1x  inp  mir}
    p2a1 {tail inn  p2s}
    p2a2 {p2s  inn  p2x}
    p2b  {p2x  inn  out}
    n1a1 {vss  mir  n1s1}
    n1a2 {n1s1 mir  n1s2}
    n1a3 {n1s2 mir  n1x}
    n1b  {n1x  mir  mir}
    n2a1 {vss  mir  n2s1}
    n2a2 {n2s1 mir  n2s2}
    n2a3 {n2s2 mir  n2x}
    n2b  {n2x  mir  out}
}

# Columns of each region, left to right, as {W L rows bottom to top},
# each device split into parallel units. Every group of columns is
# point-symmetric about its middle, so each device has its centroid
# there. Dummies are added at both ends of every column.
# Unit widths bring every column near 130 um: 30/20 as two 15/20,
# 200/1 as sixteen 12.5/1, 40/20 as two 20/20, 100/2 as eight 12.5/2.
set mirror_a {n1a1 n2a1 n1a2 n2a2 n1a3 n2a3}
set mirror_b {n1b n2b n1b n2b n1b n2b n1b n2b}
set pair_a   {p1a1 p2a1 p1a2 p2a2}
set pair_b   {p1b p2b p1b p2b p1b p2b p1b p2b}

set nmos_columns [list \
    [list 15   20 $mirror_a]                 \
    [list 15   20 [lreverse $mirror_a]]      \
    [list 12.5 1  $mirror_b]                 \
    [list 12.5 1  [lreverse $mirror_b]]      \
    [list 12.5 1  $mirror_b]                 \
    [list 12.5 1  [lreverse $mirror_b]]]
set pmos_columns [list \
    [list 12.5 2  $pair_b]                   \
    [list 12.5 2  [lreverse $pair_b]]        \
    [list 20   20 $pair_a]                   \
    [list 20   20 [lreverse $pair_a]]        \
    string]

# Zero resistor and its bypass switch
set string_units 12
set string_w     0.55
set string_l     20
set switch_w     1
set switch_l     1

# Pass-gate capacitor, 5 x 5 plates
set mim_size     28
set mim_count    5
set mim_pitch_x  31.06   ;# generator's array pitch
set mim_strip_x  14.20   ;# top-plate strip centre from the column's left edge
set mim_bottom_x 29.34   ;# bottom-plate strip from the column's left edge
set mim_strip    0.52

# Channel buses, bottom to top. A device's units sit in two columns, so
# its inner nets need a bus as well. The capacitor's nets sit on top,
# where its risers come down.
set buses {vss n1s1 n1s2 n2s1 n2s2 p1s p2s mir p1x p2x n1x n2x tail zoff inn inp out cz}

#----------------------------------------------------------------
# Helpers
#----------------------------------------------------------------
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Offsets of the generated unit about its origin (topc 1, botc 0).
# The generator keeps a wider gap under the pfet gate contact.
proc unit_shape {kind w l} {
    if {$kind eq "n"} {
        set low [expr {-$w / 2.0 - 0.155}]
        set gate_gap 0.16
        set poly_top 0.44
        set box_x [expr {-$l / 2.0 - 0.29}]
        set box_y [expr {$low - 0.13}]
    } else {
        set low [expr {-$w / 2.0 - 0.18}]
        set gate_gap 0.205
        set poly_top 0.485
        set box_x [expr {-$l / 2.0 - 0.47}]
        set box_y [expr {$low - 0.31}]
    }
    set high [expr {$low + $w}]
    return [dict create \
        diff_low    $low \
        diff_high   $high \
        gate_low    [expr {$high + $gate_gap}] \
        gate_high   [expr {$high + $gate_gap + 0.23}] \
        poly_low    [expr {$low - 0.13}] \
        poly_high   [expr {$high + $poly_top}] \
        contact_in  [expr {$l / 2.0 + 0.03}] \
        contact_mid [expr {$l / 2.0 + 0.145}] \
        contact_out [expr {$l / 2.0 + 0.26}] \
        gate_end    [expr {$l / 2.0 - 0.02}] \
        diff_end    [expr {$l / 2.0 + 0.29}] \
        box_x       $box_x \
        box_y       $box_y]
}

proc place_unit {kind name x y w l} {
    set shape [unit_shape $kind $w $l]
    set llx [on_grid [expr {$x + [dict get $shape box_x]}]]
    set lly [on_grid [expr {$y + [dict get $shape box_y]}]]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    if {$kind eq "n"} {
        set device sky130::sky130_fd_pr__nfet_01v8
    } else {
        set device sky130::sky130_fd_pr__pfet_01v8
    }
    magic::gencell $device $name w $w l $l m 1 nf 1 guard 0 topc 1 botc 0
}

set label_box [dict create]
proc mark_label {net layer x1 y1 x2 y2} {
    set corners [list [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um]
    box values {*}$corners
    label $net c $layer
    dict set ::label_box $net $corners
}

# Tap band: diffusion, contact, local interconnect and metal1
proc tap_band {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x1 $y1 $x2 $y2
    set inset [expr {($::band - 0.17) / 2.0}]
    rect $cont [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect locali $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Tracks of every column, as net {x low high}
set tracks {}
proc reach {net x y} {
    global tracks
    set half [expr {$::via2_size / 2.0 + $::via_overhang}]
    lappend tracks [list $net $x [expr {$y - $half}] [expr {$y + $half}]]
}

# metal1 terminal at (x1, y) to the metal3 track at x2
proc strap {net x1 y x2} {
    global via_size via_overhang via2_size
    set half_via [expr {$via_size / 2.0}]
    set reach_out [expr {$half_via + $via_overhang}]
    rect metal1 [expr {$x1 - $reach_out}] [expr {$y - $half_via}] \
        [expr {$x1 + $reach_out}] [expr {$y + $half_via}]
    square via1 $x1 $y $via_size
    set left [expr {min($x1, $x2) - $reach_out}]
    set right [expr {max($x1, $x2) + $reach_out}]
    rect metal2 $left [expr {$y - $half_via}] $right [expr {$y + $half_via}]
    square metal2 $x2 $y [expr {$via2_size + 2 * $via_overhang}]
    square via2 $x2 $y $via2_size
    reach $net $x2 $y
}

# Rail terminals reach the band through a short strip, since a full-height
# tie merged across a band trips the wide-metal spacing at the gate contact.
proc tie {x1 x2 y w} {
    set half [expr {min($::tie_height, $w) / 2.0}]
    rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc column_nets {rows rail} {
    set nets {}
    foreach name $rows {
        foreach net [dict get $::units $name] {
            if {$net ne $rail && $net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

#----------------------------------------------------------------
# Matched column
#----------------------------------------------------------------
# Unit rows between two tap bands. Every terminal is strapped in metal2
# to a metal3 track of its net, except rail terminals and dummies, which
# reach the bands in metal1.
proc column_width {kind w l rows rail} {
    set shape [unit_shape $kind $w $l]
    set count [llength [column_nets $rows $rail]]
    set half [dict get $shape diff_end]
    set inner [expr {max(2 * ($half + $::tap_gap), $count * $::track_pitch + $::track_width)}]
    return [expr {$::band + $inner}]
}

proc draw_column {kind tag w l rows rail x0 y0} {
    global track_pitch strap_offset
    set shape [unit_shape $kind $w $l]
    dict with shape {}
    set nets [column_nets $rows $rail]
    set width [column_width $kind $w $l $rows $rail]
    set center [expr {$x0 + ($::band + $width) / 2.0}]
    set left_band [expr {$x0 + $::band - 0.1}]
    set right_band [expr {$x0 + $width + 0.1}]
    set pitch [expr {$w + $::row_extra}]

    set track_x [dict create]
    set index 0
    foreach net $nets {
        dict set track_x $net [expr {$center + ($index - ([llength $nets] - 1) / 2.0) * $track_pitch}]
        incr index
    }

    set last [expr {[llength $rows] + 1}]
    for {set r 0} {$r <= $last} {incr r} {
        set y [expr {$y0 + $r * $pitch}]
        place_unit $kind ${tag}_$r $center $y $w $l
        set s_low [expr {$y + $diff_low}]
        set s_high [expr {$y + $diff_high}]
        set s_mid [expr {($s_low + $s_high) / 2.0}]
        set g_mid [expr {$y + ($gate_low + $gate_high) / 2.0}]

        if {$r == 0 || $r == $last} {
            tie $left_band [expr {$center - $contact_in}] $s_mid $w
            tie [expr {$center + $contact_in}] $right_band $s_mid $w
            rect metal1 [expr {$center - $contact_out}] [expr {$s_high - 0.5}] \
                [expr {$center - $gate_end}] [expr {$y + $gate_high}]
            continue
        }

        lassign [dict get $::units [lindex $rows [expr {$r - 1}]]] left gate right
        if {$left eq $rail} {
            tie $left_band [expr {$center - $contact_in}] $s_mid $w
        } else {
            strap $left [expr {$center - $contact_mid}] [expr {$s_mid - $strap_offset}] \
                [dict get $track_x $left]
        }
        if {$right eq $rail} {
            tie [expr {$center + $contact_in}] $right_band $s_mid $w
        } else {
            strap $right [expr {$center + $contact_mid}] [expr {$s_mid + $strap_offset}] \
                [dict get $track_x $right]
        }
        # gate via under its track where the gate is long enough
        set x [dict get $track_x $gate]
        set limit [expr {$gate_end - $::via_size / 2.0 - $::via_overhang}]
        if {abs($x - $center) > $limit} {set x_gate $center} else {set x_gate $x}
        strap $gate $x_gate $g_mid $x
    }
    return [expr {$x0 + $width}]
}

#----------------------------------------------------------------
# Zero resistor string and bypass switch
#----------------------------------------------------------------
# The string folds up the column: neighbouring units share a drain or
# source through a metal1 jumper beside the contacts, and one metal1
# line down the middle joins the gates.
proc string_width {} {
    set shape [unit_shape p $::string_w $::string_l]
    return [expr {$::band + 2 * ([dict get $shape diff_end] + $::tap_gap)}]
}

proc draw_string {x0 y0} {
    global string_units string_w string_l switch_w switch_l track_pitch
    set width [string_width]
    set center [expr {$x0 + ($::band + $width) / 2.0}]
    set left_band [expr {$x0 + $::band - 0.1}]
    set right_band [expr {$x0 + $width + 0.1}]
    set track_x [dict create cz [expr {$center - $track_pitch}] zoff $center \
        vss [expr {$center + $track_pitch}]]

    set shape [unit_shape p $string_w $string_l]
    dict with shape {}
    set pitch [expr {$string_w + $::row_extra}]
    # Jumpers clear the gate contact's metal1 by 0.17.
    set jump_in [expr {$gate_end + 0.17}]
    set jump_out [expr {$jump_in + 0.30}]
    for {set k 1} {$k <= $string_units} {incr k} {
        set y [expr {$y0 + ($k - 1) * $pitch}]
        place_unit p zs_$k $center $y $string_w $string_l
        set s_low [expr {$y + $diff_low}]
        set s_high [expr {$y + $diff_high}]
        if {$k < $string_units} {
            if {$k % 2} {set side 1} else {set side -1}
            set x1 [expr {$center + $side * $jump_in}]
            set x2 [expr {$center + $side * $jump_out}]
            rect metal1 [expr {min($x1, $x2)}] $s_low [expr {max($x1, $x2)}] \
                [expr {$s_high + $pitch}]
        }
        if {$k == 1} {
            strap cz [expr {$center - $contact_mid}] [expr {($s_low + $s_high) / 2.0}] \
                [dict get $track_x cz]
        }
        if {$k == $string_units} {
            tie $left_band [expr {$center - $contact_in}] [expr {($s_low + $s_high) / 2.0}] \
                $string_w
            set g_mid [expr {$y + ($gate_low + $gate_high) / 2.0}]
            strap vss [dict get $track_x vss] $g_mid [dict get $track_x vss]
        }
    }
    set y_top [expr {$y0 + ($string_units - 1) * $pitch}]
    rect metal1 [expr {$center - 0.15}] [expr {$y0 + $gate_low}] \
        [expr {$center + 0.15}] [expr {$y_top + $gate_high}]

    # bypass switch above the string: cz, zoff, vdd
    set shape [unit_shape p $switch_w $switch_l]
    dict with shape {}
    set y [expr {$y_top + 3.0}]
    place_unit p zs_switch $center $y $switch_w $switch_l
    set s_low [expr {$y + $diff_low}]
    set s_high [expr {$y + $diff_high}]
    strap cz [expr {$center - $contact_mid}] [expr {($s_low + $s_high) / 2.0}] \
        [dict get $track_x cz]
    tie [expr {$center + $contact_in}] $right_band [expr {($s_low + $s_high) / 2.0}] \
        $switch_w
    strap zoff $center [expr {$y + ($gate_low + $gate_high) / 2.0}] [dict get $track_x zoff]
    return [expr {$x0 + $width}]
}

#----------------------------------------------------------------
# Region: columns inside one tap ring
#----------------------------------------------------------------
proc region_height {kind columns} {
    set top 0
    foreach column $columns {
        if {$column eq "string"} continue
        lassign $column w l rows
        set shape [unit_shape $kind $w $l]
        set first [expr {$::band + $::tap_gap - [dict get $shape poly_low]}]
        set height [expr {$first + ([llength $rows] + 1) * ($w + $::row_extra) \
            + [dict get $shape poly_high] + $::tap_gap}]
        set top [expr {max($top, $height)}]
    }
    return $top
}

# Returns the x of the ring's right edge
proc draw_region {kind tag x0 y_base height columns} {
    if {$kind eq "n"} {set rail vss} else {set rail vdd}
    set y_top [expr {$y_base + $height}]
    set x $x0
    set bands [list $x]
    set index 0
    foreach column $columns {
        if {$column eq "string"} {
            set shape [unit_shape p $::string_w $::string_l]
            set y0 [expr {$y_base + $::band + $::tap_gap - [dict get $shape poly_low]}]
            set x [draw_string $x $y0]
        } else {
            lassign $column w l rows
            set shape [unit_shape $kind $w $l]
            set y0 [expr {$y_base + $::band + $::tap_gap - [dict get $shape poly_low]}]
            set x [draw_column $kind ${tag}$index $w $l $rows $rail $x $y0]
        }
        lappend bands $x
        incr index
    }
    set x_end [expr {$x + $::band}]

    foreach xb $bands {
        tap_band $kind $xb $y_base [expr {$xb + $::band}] [expr {$y_top + $::band}]
    }
    tap_band $kind $x0 $y_base $x_end [expr {$y_base + $::band}]
    tap_band $kind $x0 $y_top $x_end [expr {$y_top + $::band}]
    if {$kind eq "p"} {
        set m $::well_margin
        rect nwell [expr {$x0 - $m}] [expr {$y_base - $m}] \
            [expr {$x_end + $m}] [expr {$y_top + $::band + $m}]
    }
    mark_label $rail metal1 $x0 $y_base [expr {$x0 + $::band}] [expr {$y_base + $::band}]
    return $x_end
}

#----------------------------------------------------------------
# OTA
#----------------------------------------------------------------
load ota5t
units microns
snap internal

# nmos ring on the left, nwell on the right, buses above both, the
# capacitor array on top
set height [expr {max([region_height n $nmos_columns], [region_height p $pmos_columns])}]
set n_end [draw_region n mn 0 0 $height $nmos_columns]
set p_x0 [expr {$n_end + $well_gap + $well_margin}]
draw_region p mp $p_x0 0 $height $pmos_columns
set ring_top [expr {$height + $band}]

# buses
set bus_y [dict create]
set y [expr {$ring_top + $well_margin + $bus_gap}]
foreach net $buses {
    dict set bus_y $net $y
    set y [expr {$y + $bus_pitch}]
}
set channel_top [expr {$y - $bus_pitch + $bus_gap}]

# metal3 tracks, leaving ones up to their bus
set half_track [expr {$track_width / 2.0}]
set half_pad [expr {$via2_size / 2.0 + $via_overhang}]
set extent [dict create]
foreach entry $tracks {
    lassign $entry net x low high
    set key [list $net [format %.3f $x]]
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] old_low old_high
        set low [expr {min($low, $old_low)}]
        set high [expr {max($high, $old_high)}]
    }
    dict set extent $key [list $low $high]
}
set bus_ends [dict create]
dict for {key range} $extent {
    lassign $key net x
    lassign $range low high
    if {[dict exists $bus_y $net]} {
        set y [dict get $bus_y $net]
        set high [expr {$y + $half_pad}]
        square metal2 $x $y [expr {2 * $half_pad}]
        square via2 $x $y $via2_size
        dict lappend bus_ends $net $x
    }
    rect metal3 [expr {$x - $half_track}] $low [expr {$x + $half_track}] $high
}

# vss ring up to its bus in metal2
set x_vss [expr {$band / 2.0 + 2.0}]
set y_band [expr {$height + $band / 2.0}]
square metal1 $x_vss $y_band [expr {$via_size + 2 * $via_overhang}]
square via1 $x_vss $y_band $via_size
rect metal2 [expr {$x_vss - $via_size / 2.0}] [expr {$y_band - $via_size / 2.0 - $via_overhang}] \
    [expr {$x_vss + $via_size / 2.0}] [expr {[dict get $bus_y vss] + $bus_width / 2.0}]
dict lappend bus_ends vss $x_vss

#----------------------------------------------------------------
# Pass-gate capacitor
#----------------------------------------------------------------
# The generator centres the array on its own origin, so the array is
# moved into place by its bounding box.
set y_mim [expr {$channel_top + 4.5}]
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cpass \
    w $mim_size l $mim_size nx $mim_count ny $mim_count
select cell cpass
move to 0um [on_grid $y_mim]um
select cell cpass
lassign [box values] bx0 by0 bx1 by1
select clear

# Top plates (out) to a metal4 bus below the array, bottom plates (cz)
# down in metal3 under it to a metal3 bus. Both plate strips end on the
# array's edge, so the out bus keeps 0.7 below it.
set out_y [expr {$by0 - 1.1}]
set cz_y [expr {$by0 - 2.9}]
set x_out [expr {$bx0 + 3.0}]
for {set c 0} {$c < $mim_count} {incr c} {
    set left [expr {$bx0 + $c * $mim_pitch_x}]
    set xs [expr {$left + $mim_strip_x}]
    rect metal4 [expr {$xs - $mim_strip / 2.0}] [expr {$out_y - 0.4}] \
        [expr {$xs + $mim_strip / 2.0}] $by0
    set xb [expr {$left + $mim_bottom_x}]
    rect metal3 $xb [expr {$cz_y - 0.4}] [expr {$xb + $mim_strip}] [expr {$by0 + 1.0}]
}
rect metal4 [expr {$x_out - $half_pad}] [expr {$out_y - 0.4}] \
    [expr {$bx0 + ($mim_count - 1) * $mim_pitch_x + $mim_strip_x + $mim_strip / 2.0}] \
    [expr {$out_y + 0.4}]
rect metal3 [expr {$bx0 + $mim_bottom_x}] [expr {$cz_y - 0.4}] \
    [expr {$bx0 + ($mim_count - 1) * $mim_pitch_x + $mim_bottom_x + $mim_strip}] \
    [expr {$cz_y + 0.4}]

# risers to the channel buses
square metal3 $x_out $out_y [expr {2 * $half_pad}]
square via3 $x_out $out_y $via3_size
set y [dict get $bus_y out]
rect metal3 [expr {$x_out - $half_track}] [expr {$y - $half_pad}] \
    [expr {$x_out + $half_track}] $out_y
square metal2 $x_out $y [expr {2 * $half_pad}]
square via2 $x_out $y $via2_size
dict lappend bus_ends out $x_out

set x_cz [expr {$bx0 + ($mim_count - 1) * $mim_pitch_x + $mim_bottom_x + $mim_strip / 2.0}]
set y [dict get $bus_y cz]
rect metal3 [expr {$x_cz - $mim_strip / 2.0}] [expr {$y - $half_pad}] \
    [expr {$x_cz + $mim_strip / 2.0}] $cz_y
square metal2 $x_cz $y [expr {2 * $half_pad}]
square via2 $x_cz $y $via2_size
dict lappend bus_ends cz $x_cz

#----------------------------------------------------------------
# Buses and ports
#----------------------------------------------------------------
set half_bus [expr {$bus_width / 2.0}]
foreach net $buses {
    set y [dict get $bus_y $net]
    set xs [lsort -real [dict get $bus_ends $net]]
    set x1 [expr {[lindex $xs 0] - $half_pad}]
    set x2 [expr {[lindex $xs end] + $half_pad}]
    rect metal2 $x1 [expr {$y - $half_bus}] $x2 [expr {$y + $half_bus}]
    if {$net in {inp inn out tail zoff}} {
        mark_label $net metal2 $x1 [expr {$y - $half_bus}] [expr {$x1 + 2 * $half_pad}] \
            [expr {$y + $half_bus}]
    }
}

set index 1
foreach net {inp inn out tail zoff vdd vss} {
    box values {*}[dict get $label_box $net]
    port make $index
    incr index
}

select top cell
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
