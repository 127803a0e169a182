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
# Eight nmos and four pmos units a string.
set n_order {A B C D D C B A A B C D D C B A A B C D D C B A A B C D D C B A}
set p_order {A B C D D C B A A B C D D C B A}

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
        diff_low   $low \
        diff_high  $high \
        gate_low   [expr {$high + $gate_gap}] \
        gate_high  [expr {$high + $gate_gap + 0.23}] \
        poly_low   [expr {$low - 0.13}] \
        poly_high  [expr {$high + $poly_top}] \
        contact_in [expr {$l / 2.0 + 0.03}] \
        contact_out [expr {$l / 2.0 + 0.26}] \
        gate_end   [expr {$l / 2.0 - 0.02}] \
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

#----------------------------------------------------------------
# One array
#----------------------------------------------------------------
# Rail terminals and dummies reach the tap bands in metal1. Every other
# net has a metal2 track over the channels, and the nets that leave the
# array are returned with their track's x and extent.
proc draw_array {kind tag inverters rail center y0 left_band right_band} {
    global track_pitch via_size via_overhang
    set order [set ::${kind}_order]
    set units [expr {[llength $order] / 4}]
    if {$kind eq "n"} {
        set w $::nfet_w
        set l $::nfet_l
    } else {
        set w $::pfet_w
        set l $::pfet_l
    }
    set shape [unit_shape $kind $w $l]
    dict with shape {}
    set pitch [expr {$w + $::row_extra}]
    set left_band [expr {$left_band - 0.1}]
    set right_band [expr {$right_band + 0.1}]

    # string units of each inverter at its places, in order
    set rows {}
    set count [dict create]
    foreach name $order {
        dict incr count $name
        set index [dict get $count $name]
        lassign [dict get $inverters $name] gate output
        if {$index == 1} {set a $output} else {set a ${tag}_${name}[expr {$index - 1}]}
        if {$index == $units} {set b $rail} else {set b ${tag}_${name}$index}
        lappend rows [list $gate $a $b]
    }

    # tracks: nets that leave the array first
    set nets {}
    foreach {name pins} $inverters {
        foreach net $pins {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set outer [llength $nets]
    foreach row $rows {
        foreach net [lrange $row 1 2] {
            if {$net ne $rail && $net ni $nets} {lappend nets $net}
        }
    }
    set span [expr {([llength $nets] - 1) * $track_pitch}]
    if {$span / 2.0 + $via_size + $via_overhang + 0.14 > $contact_in} {
        error "array $tag: [llength $nets] tracks do not fit over L = $l"
    }
    # Leaving nets sit on the left in nmos arrays and on the right in
    # pmos arrays, so that risers from above and below the buses never meet.
    set track [dict create]
    set index 0
    set step $track_pitch
    if {$kind eq "p"} {set step [expr {-$track_pitch}]}
    foreach net $nets {
        dict set track $net [expr {$center + ($index - ([llength $nets] - 1) / 2.0) * $step}]
        incr index
    }
    set reach [dict create]
    set half_via [expr {$via_size / 2.0}]
    set reach_out [expr {$half_via + $via_overhang}]

    # dummies and units
    set last [expr {[llength $rows] + 1}]
    for {set r 0} {$r <= $last} {incr r} {
        set y [expr {$y0 + $r * $pitch}]
        place_unit $kind ${tag}_$r $center $y $w $l
        set s_low [expr {$y + $diff_low}]
        set s_high [expr {$y + $diff_high}]
        set s_mid [expr {($s_low + $s_high) / 2.0}]
        set g_mid [expr {$y + ($gate_low + $gate_high) / 2.0}]
        set x_left [expr {$center - $contact_out}]
        set x_right [expr {$center + $contact_out}]

        if {$r == 0 || $r == $last} {
            rect metal1 $left_band $s_low [expr {$center - $gate_end}] [expr {$y + $gate_high}]
            rect metal1 [expr {$center + $contact_in}] $s_low $right_band $s_high
            continue
        }

        lassign [lindex $rows [expr {$r - 1}]] gate a b
        if {$b eq $rail} {
            rect metal1 $left_band $s_low [expr {$center - $contact_in}] $s_high
            set x [dict get $track $a]
            rect metal1 [expr {$x - $reach_out}] $s_low $x_right $s_high
            square via1 $x $s_mid $via_size
            dict lappend reach $a $s_mid
        } else {
            if {[dict get $track $a] < [dict get $track $b]} {
                set pair [list $a $b]
            } else {
                set pair [list $b $a]
            }
            lassign $pair left_net right_net
            set xl [dict get $track $left_net]
            set xr [dict get $track $right_net]
            rect metal1 $x_left $s_low [expr {$xl + $reach_out}] $s_high
            rect metal1 [expr {$xr - $reach_out}] $s_low $x_right $s_high
            square via1 $xl $s_mid $via_size
            square via1 $xr $s_mid $via_size
            dict lappend reach $left_net $s_mid
            dict lappend reach $right_net $s_mid
        }
        set x [dict get $track $gate]
        rect metal1 [expr {$x - $reach_out}] [expr {$g_mid - $half_via}] \
            [expr {$x + $reach_out}] [expr {$g_mid + $half_via}]
        square via1 $x $g_mid $via_size
        dict lappend reach $gate $g_mid
    }

    # metal2 tracks, outer nets run on to the buses
    set leaving [dict create]
    foreach net $nets {
        set x [dict get $track $net]
        set ys [lsort -real [dict get $reach $net]]
        set bottom [expr {[lindex $ys 0] - $reach_out}]
        set top [expr {[lindex $ys end] + $reach_out}]
        if {[lsearch $nets $net] < $outer} {
            dict set leaving $net [list $x $bottom $top]
        } else {
            rect metal2 [expr {$x - $half_via}] $bottom [expr {$x + $half_via}] $top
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
    set half [dict get $shape diff_end]
    set low [expr {$band + $tap_gap - [dict get $shape poly_low]}]
    set top [expr {$low + ($rows - 1) * $pitch + [dict get $shape poly_high] + $tap_gap}]
    return [dict create half $half first_row $low top_band $top \
        width [expr {3 * $band + 4 * ($tap_gap + $half)}] \
        height [expr {$top + $band}]]
}

# Returns the nets leaving each array
proc draw_region {kind x0 y_base arrays} {
    global band tap_gap
    if {$kind eq "n"} {
        set rail vss
    } else {
        set rail vddl
    }
    set region [region_shape $kind]
    set half [dict get $region half]
    set y0 [expr {$y_base + [dict get $region first_row]}]
    set y_top [expr {$y_base + [dict get $region top_band]}]

    set x $x0
    set bands [list $x]
    set leaving {}
    foreach {tag inverters} $arrays {
        set left_band [expr {$x + $band}]
        set center [expr {$left_band + $tap_gap + $half}]
        set x [expr {$center + $half + $tap_gap}]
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
# The pmos region sits right-aligned, moved by p_offset so that its load
# risers clear the nmos input risers by more than a track pitch.
set p_offset 0.4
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
        dict for {net place} $nets {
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
