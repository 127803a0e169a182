#---------------------------------------------------------------------
# fddta.tcl  Drawn FDDTA, unit strings in common centroid
#---------------------------------------------------------------------

#----------------------------------------------------------------
# Unit devices
#----------------------------------------------------------------
set nfet_w 0.42
set nfet_l 20
set pfet_w 0.42
set pfet_l 11.25

set gds_out [expr {[info exists ::env(GDS_OUT)] ? $::env(GDS_OUT) : "build/gds/fddta.gds"}]

#----------------------------------------------------------------
# Drawing rules
#----------------------------------------------------------------
set row_extra    0.90   ;# row pitch less W
set track_pitch  0.56
set track_gap    0.30   ;# diffusion end to the first track
set band_clear   0.50   ;# last track to the tap band
set gate_span    1.68   ;# gate tracks, outermost to outermost
set via_size     0.26
set via_overhang 0.05   ;# metal past a via, for the wide enclosure side
set via2_size    0.32
set band         0.41   ;# tap band width
set tap_gap      0.60   ;# tap band to diffusion and poly
set bus_width    0.40
set bus_pitch    1.20
set bus_gap      1.00
set well_margin  0.20

# Interleave of inverters A to D along each array, dummies at both ends.
# Eight nmos and four pmos units a string. Both orders give the four
# inverters one centroid and mean squared distances from it within
# 3.5 um2 of each other.
set n_order {A B C D D C B A D C B A A B C D D C B A A B C D A B C D D C B A}
set p_order {A B C D D C B A D C B A A B C D}

# Inverters of each array: A B C D as {input output}
set input_inverters {
    A {inpp outn}
    B {inpn outp}
    C {innp outp}
    D {innn outn}
}
set load_inverters {
    A {outp outp}
    B {outn outn}
    C {outn outp}
    D {outp outn}
}

# Buses between the nmos and pmos regions, bottom to top
set buses {outp outn inpp inpn innp innn}

#----------------------------------------------------------------
# Helpers
#----------------------------------------------------------------
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid $y1]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid $y2]um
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
        diff_low   $low \
        diff_high  $high \
        gate_low   [expr {$high + $gate_gap}] \
        gate_high  [expr {$high + $gate_gap + 0.23}] \
        poly_low   [expr {$low - 0.13}] \
        poly_high  [expr {$high + $poly_top}] \
        contact_in [expr {$l / 2.0 + 0.03}] \
        diff_end   [expr {$l / 2.0 + 0.29}] \
        box_x      $box_x \
        box_y      $box_y]
}

proc place_unit {kind name x y w l} {
    set shape [unit_shape $kind $w $l]
    set llx [on_grid [expr {$x + [dict get $shape box_x]}]]
    set lly [on_grid [expr {$y + [dict get $shape box_y]}]]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    if {$kind eq "n"} {
        set device sky130::sky130_fd_pr__nfet_01v8_lvt
    } else {
        set device sky130::sky130_fd_pr__pfet_01v8
    }
    # Gate contact and its metal1 cover only the middle fifth, the
    # generator's least, since a full-length head adds its field
    # capacitance to every port.
    magic::gencell $device $name w $w l $l m 1 nf 1 guard 0 topc 1 botc 0 \
        polycov 20 viagate 20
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

#----------------------------------------------------------------
# One array
#----------------------------------------------------------------
# Rows of an array as {gate near far}. Units are counted from the bus end,
# which keeps the output tracks short. The near side is the left in nmos
# arrays and the right in pmos arrays.
# Odd units put their output end on the near side and even units on the
# far side, so both ends of every link sit on one side of the array and
# the rail lands on the near side.
proc string_rows {kind tag inverters rail} {
    set order [set ::${kind}_order]
    set units [expr {[llength $order] / 4}]
    if {$kind eq "n"} {set order [lreverse $order]}
    set rows {}
    set count [dict create]
    foreach name $order {
        dict incr count $name
        set index [dict get $count $name]
        lassign [dict get $inverters $name] gate output
        if {$index == 1} {set a $output} else {set a ${tag}_${name}[expr {$index - 1}]}
        if {$index == $units} {set b $rail} else {set b ${tag}_${name}$index}
        if {$index % 2} {lappend rows [list $gate $a $b]} else {lappend rows [list $gate $b $a]}
    }
    if {$kind eq "n"} {set rows [lreverse $rows]}
    return $rows
}

# Links (nets named tag_inverter) of one side share a track wherever their
# rows do not overlap. Returns the track of each link and the track count.
proc link_tracks {rows column} {
    set spans [dict create]
    set r 0
    foreach row $rows {
        set net [lindex $row $column]
        if {[string first _ $net] >= 0} {dict lappend spans $net $r}
        incr r
    }
    set ends {}
    set slot [dict create]
    foreach {net span} [lsort -stride 2 -index {1 0} -integer $spans] {
        lassign $span low high
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] >= $low} {incr index}
        if {$index == [llength $ends]} {lappend ends $high} else {lset ends $index $high}
        dict set slot $net $index
    }
    return [list $slot [llength $ends]]
}

# Tracks beside the near and far contacts: rail, both outputs and links
proc side_tracks {kind} {
    set rows [string_rows $kind x $::input_inverters rail]
    set near [lindex [link_tracks $rows 1] 1]
    set far [lindex [link_tracks $rows 2] 1]
    return [list [expr {$near + 3}] $far]
}

# Centre to band, for a side holding count tracks
proc side_width {kind count} {
    set half [dict get [unit_shape $kind [set ::${kind}fet_w] [set ::${kind}fet_l]] diff_end]
    if {$count == 0} {return [expr {$half + $::tap_gap}]}
    return [expr {$half + $::track_gap + ($count - 1) * $::track_pitch + $::band_clear}]
}

# Rail terminals and dummies reach the tap bands in metal1. Every other
# contact reaches its metal2 track just outside the diffusion, so no strap
# crosses a gate. Beside the near contacts the rail track comes first, then
# the outputs and the links. The gate tracks run over the gate contacts in
# the middle, which puts the rail track between inputs and outputs. The
# nets that leave the array are returned with their track's x and extent.
proc draw_array {kind tag inverters rail center y0 left_band right_band} {
    global track_pitch track_gap gate_span via_size via_overhang
    if {$kind eq "n"} {
        set w $::nfet_w
        set l $::nfet_l
        set near_side -1
    } else {
        set w $::pfet_w
        set l $::pfet_l
        set near_side 1
    }
    set shape [unit_shape $kind $w $l]
    dict with shape {}
    set pitch [expr {$w + $::row_extra}]
    set left_band [expr {$left_band - 0.1}]
    set right_band [expr {$right_band + 0.1}]
    if {$near_side < 0} {
        set near_band $left_band
        set far_band $right_band
    } else {
        set near_band $right_band
        set far_band $left_band
    }
    set rows [string_rows $kind $tag $inverters $rail]

    # tracks beside the contacts, then over the gate contacts
    set gates {}
    set outputs {}
    foreach {name pins} $inverters {
        lassign $pins gate output
        if {$gate ni $gates} {lappend gates $gate}
        if {$output ni $outputs} {lappend outputs $output}
    }
    set track [dict create]
    set index 0
    foreach net [list $rail {*}$outputs] {
        dict set track $net [expr {$center + $near_side * ($diff_end + $track_gap + $index * $track_pitch)}]
        incr index
    }
    foreach side {1 2} offset [list $index 0] sign [list $near_side [expr {-$near_side}]] {
        dict for {net slot} [lindex [link_tracks $rows $side] 0] {
            dict set track $net [expr {$center + $sign * ($diff_end + $track_gap + ($offset + $slot) * $track_pitch)}]
        }
    }
    set gate_track [dict create]
    set step [expr {$gate_span / max([llength $gates] - 1, 1)}]
    set index 0
    foreach net $gates {
        dict set gate_track $net [expr {$center + $near_side * ($gate_span / 2.0 - $index * $step)}]
        incr index
    }
    set reach [dict create]
    set gate_reach [dict create]
    set half_via [expr {$via_size / 2.0}]
    set reach_out [expr {$half_via + $via_overhang}]
    set x_rail [dict get $track $rail]
    if {$gate_span / 2.0 + $reach_out > $l / 10.0 - 0.1} {
        error "array $tag: gate tracks overhang the gate contact"
    }

    # dummies and units
    set last [expr {[llength $rows] + 1}]
    for {set r 0} {$r <= $last} {incr r} {
        set y [expr {$y0 + $r * $pitch}]
        place_unit $kind ${tag}_$r $center $y $w $l
        set s_low [expr {$y + $diff_low}]
        set s_high [expr {$y + $diff_high}]
        set s_mid [expr {($s_low + $s_high) / 2.0}]
        set g_low [expr {$y + $gate_low}]
        set g_high [expr {$y + $gate_high}]
        set g_mid [expr {($g_low + $g_high) / 2.0}]

        if {$r == 0 || $r == $last} {
            rect metal1 $near_band $s_low $center $g_high
            rect metal1 [expr {$center - $near_side * $contact_in}] $s_low $far_band $s_high
            square via1 $x_rail $s_mid $via_size
            dict lappend reach $rail $s_mid
            continue
        }

        # contacts
        lassign [lindex $rows [expr {$r - 1}]] gate near far
        foreach net [list $near $far] side [list $near_side [expr {-$near_side}]] {
            set inner [expr {$center + $side * $contact_in}]
            if {$net eq $rail} {
                rect metal1 $inner $s_low $near_band $s_high
            } else {
                set x [dict get $track $net]
                rect metal1 $inner $s_low [expr {$x + $side * $reach_out}] $s_high
            }
            square via1 [dict get $track $net] $s_mid $via_size
            dict lappend reach $net $s_mid
        }

        # gate
        set x [dict get $gate_track $gate]
        rect metal1 [expr {$x - $reach_out}] [expr {$g_mid - $half_via}] \
            [expr {$x + $reach_out}] [expr {$g_mid + $half_via}]
        square via1 $x $g_mid $via_size
        dict lappend gate_reach $gate $g_mid
    }

    # metal2 tracks, outputs and gates run on to the buses
    set leaving {}
    foreach tracks [list $track $gate_track] reaches [list $reach $gate_reach] {
        dict for {net x} $tracks {
            set ys [lsort -real [dict get $reaches $net]]
            set bottom [expr {[lindex $ys 0] - $reach_out}]
            set top [expr {[lindex $ys end] + $reach_out}]
            if {$net in $outputs || $net in $gates} {
                lappend leaving $net [list $x $bottom $top]
            } else {
                rect metal2 [expr {$x - $half_via}] $bottom [expr {$x + $half_via}] $top
            }
        }
    }
    return $leaving
}

#----------------------------------------------------------------
# One region: two arrays inside a tap ring
#----------------------------------------------------------------
proc region_shape {kind} {
    global band tap_gap
    if {$kind eq "n"} {
        set w $::nfet_w
        set l $::nfet_l
    } else {
        set w $::pfet_w
        set l $::pfet_l
    }
    set shape [unit_shape $kind $w $l]
    set pitch [expr {$w + $::row_extra}]
    set rows [expr {[llength [set ::${kind}_order]] + 2}]
    lassign [side_tracks $kind] near far
    set array [expr {[side_width $kind $near] + [side_width $kind $far]}]
    set low [expr {$band + $tap_gap - [dict get $shape poly_low]}]
    set top [expr {$low + ($rows - 1) * $pitch + [dict get $shape poly_high] + $tap_gap}]
    return [dict create first_row $low top_band $top \
        width [expr {3 * $band + 2 * $array}] \
        height [expr {$top + $band}]]
}

# Returns the nets leaving each array
proc draw_region {kind x0 y_base arrays} {
    global band
    lassign [side_tracks $kind] near far
    if {$kind eq "n"} {
        set rail vss
        set left [side_width n $near]
        set right [side_width n $far]
    } else {
        set rail vddl
        set left [side_width p $far]
        set right [side_width p $near]
    }
    set region [region_shape $kind]
    set y0 [expr {$y_base + [dict get $region first_row]}]
    set y_top [expr {$y_base + [dict get $region top_band]}]

    set x $x0
    set bands [list $x]
    set leaving {}
    foreach {tag inverters} $arrays {
        set left_band [expr {$x + $band}]
        set center [expr {$left_band + $left}]
        set x [expr {$center + $right}]
        set nets [draw_array $kind $tag $inverters $rail $center $y0 $left_band $x]
        lappend bands $x
        lappend leaving $nets
    }
    set x_end [expr {$x + $band}]

    # tap ring with a bar between the arrays
    foreach xb $bands {
        tap_band $kind $xb $y_base [expr {$xb + $band}] [expr {$y_top + $band}]
    }
    tap_band $kind $x0 $y_base $x_end [expr {$y_base + $band}]
    tap_band $kind $x0 $y_top $x_end [expr {$y_top + $band}]
    if {$kind eq "p"} {
        set m $::well_margin
        rect nwell [expr {$x0 - $m}] [expr {$y_base - $m}] \
            [expr {$x_end + $m}] [expr {$y_top + $band + $m}]
    }
    mark_label $rail metal1 $x0 $y_base [expr {$x0 + $band}] [expr {$y_base + $band}]
    return $leaving
}

#----------------------------------------------------------------
# FDDTA
#----------------------------------------------------------------
load fddta
units microns
snap internal

# nmos below, pmos above, buses between them, input arrays on the right
set n_region [region_shape n]
set p_region [region_shape p]
set width [dict get $n_region width]
set y_bus [expr {[dict get $n_region height] + $bus_gap}]
# The pmos region sits right-aligned, moved left by p_offset so that every
# pmos riser clears the nmos risers by more than a track pitch.
set p_offset -5
set p_x0 [expr {$width - [dict get $p_region width] + $p_offset}]
set p_y0 [expr {$y_bus + ([llength $buses] - 1) * $bus_pitch + $bus_gap + $well_margin}]

set n_leaving [draw_region n 0 0 [list nl $load_inverters ni $input_inverters]]
set p_leaving [draw_region p $p_x0 $p_y0 [list pl $load_inverters pi $input_inverters]]

# risers from the arrays
set half_via [expr {$via_size / 2.0}]
set half_pad [expr {$via2_size / 2.0 + $via_overhang}]
set bus_y [dict create]
foreach net $buses {
    dict set bus_y $net $y_bus
    set y_bus [expr {$y_bus + $bus_pitch}]
}
set bus_ends [dict create]
foreach {side arrays} [list n $n_leaving p $p_leaving] {
    foreach nets $arrays {
        foreach {net place} $nets {
            lassign $place x low high
            set y [dict get $bus_y $net]
            if {$side eq "n"} {
                rect metal2 [expr {$x - $half_via}] $low [expr {$x + $half_via}] [expr {$y + $half_pad}]
            } else {
                rect metal2 [expr {$x - $half_via}] [expr {$y - $half_pad}] [expr {$x + $half_via}] $high
            }
            square metal2 $x $y [expr {2 * $half_pad}]
            square via2 $x $y $via2_size
            dict lappend bus_ends $net $x
            lappend risers($side) $x
        }
    }
}
foreach x_n $risers(n) {
    foreach x_p $risers(p) {
        if {abs($x_n - $x_p) < $track_pitch} {
            error "risers at x = $x_n and $x_p meet between the buses"
        }
    }
}

# buses, each only as long as its risers need
set half_bus [expr {$bus_width / 2.0}]
foreach net $buses {
    set y [dict get $bus_y $net]
    set xs [lsort -real [dict get $bus_ends $net]]
    set x1 [expr {[lindex $xs 0] - $half_pad}]
    set x2 [expr {[lindex $xs end] + $half_pad}]
    rect metal3 $x1 [expr {$y - $half_bus}] $x2 [expr {$y + $half_bus}]
    mark_label $net metal3 $x1 [expr {$y - $half_bus}] [expr {$x1 + 2 * $half_pad}] [expr {$y + $half_bus}]
}

# ports in the schematic's order
set index 1
foreach net {inpp inpn innp innn outp outn vddl vss} {
    box values {*}[dict get $label_box $net]
    port make $index
    incr index
}

select top cell
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
