#---------------------------------------------------------------------
# bias.tcl  Drawn bias block, matched copies in common centroid
#---------------------------------------------------------------------

set gds_out [expr {[info exists ::env(GDS_OUT)] ? $::env(GDS_OUT) : "build/gds/bias.gds"}]

#----------------------------------------------------------------
# Drawing rules
#----------------------------------------------------------------
set row_extra    0.90   ;# diffusion of one row to the next
set device_gap   0.50   ;# diffusion of one device to the next in a row
set track_pitch  0.80
set track_width  0.42
set track_gap    0.70   ;# last contact to the first track
set via_size     0.26
set via2_size    0.32
set pad          0.42   ;# metal2 and metal3 around via2
set reach        0.18   ;# half a via1 plus its enclosure
set band         0.41   ;# tap band width
set tap_gap      0.60   ;# tap band to diffusion and poly
set well_margin  0.20
set region_gap   2.00   ;# nmos taps to the pmos well
set bus_gap      1.00
set bus_pitch    1.00

#----------------------------------------------------------------
# Matched nmos array
#----------------------------------------------------------------
# Units by column, bottom to top, dummies added at both ends:
# R reference diode, B resistor bottom sink, F pmos diode feed,
# K replica sink ik, D divider copy idiv. Each of R, B and F holds
# five pairs placed point-symmetric about the array centre, and K
# and D are the pair nearest to it.
set unit_map {
    {R B F R F F B R}
    {B F R K B B R F}
    {F R B B D R F B}
    {R B F F R F B R}
}
set unit_output {R iref B rbot F pgate K ik D idiv}
set unit_stem   {R ref B bot F feed K ik D div}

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

# Offsets of a generated device from its diffusion, for topc 1 botc 0.
# Contacts and fingers repeat every l + 0.29.
proc device_shape {kind w l nf} {
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0 + 0.145}]
    if {$kind eq "n"} {
        set low [expr {-$w / 2.0 - 0.155}]
        set gate_gap 0.16
        set box_x [expr {-$half}]
        set box_y [expr {$low - 0.13}]
    } else {
        set low [expr {-$w / 2.0 - 0.18}]
        set gate_gap 0.205
        set box_x [expr {-$half - 0.18}]
        set box_y [expr {$low - 0.31}]
    }
    return [dict create pitch $pitch half $half low $low gate_gap $gate_gap \
        box_x $box_x box_y $box_y]
}

# one device with its diffusion's lower left corner at x, y
proc place_device {kind name x y w l nf} {
    set shape [device_shape $kind $w $l $nf]
    set cx [expr {$x + [dict get $shape half]}]
    set cy [expr {$y - [dict get $shape low]}]
    set llx [on_grid [expr {$cx + [dict get $shape box_x]}]]
    set lly [on_grid [expr {$cy + [dict get $shape box_y]}]]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    if {$kind eq "n"} {
        set device sky130::sky130_fd_pr__nfet_01v8
    } else {
        set device sky130::sky130_fd_pr__pfet_01v8
    }
    magic::gencell $device $name w $w l $l m 1 nf $nf guard 0 topc 1 botc 0
    return $cx
}

set label_box [dict create]
proc mark_label {net layer x1 y1 x2 y2} {
    set corners [list [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um]
    box values {*}$corners
    label $net c $layer
    dict set ::label_box $net $corners
}

# A bare band has no metal1, so that wires in metal1 can cross it.
proc tap_band {kind x1 y1 x2 y2 {bare 0}} {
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
    if {$bare} return
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc via1_pad {x y} {
    set r $::reach
    rect metal1 [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]
    square via1 $x $y $::via_size
}

proc via2_pad {x y} {
    square metal2 $x $y $::pad
    square via2 $x $y $::via2_size
    square metal3 $x $y $::pad
}

#----------------------------------------------------------------
# One row
#----------------------------------------------------------------
# gap after a device, wider where a column's inner tap band runs
proc gap_after {index inner} {
    if {$inner ne "" && $index == $inner} {
        return [expr {2 * $::tap_gap + $::band}]
    }
    return $::device_gap
}

proc row_width {row inner} {
    set width 0
    set index 0
    foreach device [lindex $row 3] {
        lassign $device l nf
        set width [expr {$width + $nf * ($l + 0.29) + 0.29 + [gap_after $index $inner]}]
        incr index
    }
    return [expr {$width - [gap_after [expr {$index - 1}] $inner]}]
}

# A row is {kind w gate devices}, each device {l nf nets} with one net
# for each contact from left to right. Facing contacts of neighbouring
# devices on the same net are joined in metal1. The rail's first
# contact reaches the left tap band in metal1, every other net that
# needs a wire gets a metal2 strip of its own height across the row,
# and the nets with a track go on to it through via2.
proc draw_row {row tag x0 y_low band_x tracks rail inner} {
    global reach
    lassign $row kind w gate devices
    set y_high [expr {$y_low + $w}]
    set reached {}

    # devices, contacts and gate straps
    set x $x0
    set contacts {}
    set strap_low {}
    set strap_high {}
    set index 0
    foreach device $devices {
        lassign $device l nf nets
        set shape [device_shape $kind $w $l $nf]
        set pitch [dict get $shape pitch]
        set cx [place_device $kind ${tag}_$index $x $y_low $w $l $nf]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend contacts [list [expr {$cx + ($k - $nf / 2.0) * $pitch}] [lindex $nets $k] $index]
        }
        set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
        set last [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $pitch}]
        if {$strap_low eq ""} {set strap_low [expr {$first - $l / 2.0 + 0.02}]}
        set strap_high [expr {$last + $l / 2.0 - 0.02}]
        set gate_gap [dict get $shape gate_gap]
        set x [expr {$cx + [dict get $shape half] + [gap_after $index $inner]}]
        incr index
    }

    # contact nodes, joined across the gap between devices
    set nodes {}
    set previous {}
    foreach contact $contacts {
        lassign $contact cx net device
        if {$previous ne "" && [lindex $previous 1] eq $net && [lindex $previous 2] != $device} {
            set px [lindex $previous 0]
            rect metal1 [expr {$px - 0.115}] $y_low [expr {$cx + 0.115}] $y_high
        } else {
            lappend nodes [list $cx $net]
        }
        set previous $contact
    }

    # the rail's first contact straight to the band
    set band_left [expr {$band_x - $::band / 2.0}]
    if {[lindex $nodes 0 1] eq $rail} {
        rect metal1 $band_left $y_low [expr {[lindex $nodes 0 0] + 0.115}] $y_high
        set nodes [lrange $nodes 1 end]
    }

    # nets that need a strip, each at its own height
    set strips {}
    set places [dict create]
    set strip_y [dict create]
    foreach node $nodes {
        set net [lindex $node 1]
        dict lappend places $net [lindex $node 0]
    }
    foreach net [dict keys $places] {
        set xs [dict get $places $net]
        if {$net eq $rail || [llength $xs] > 1 || [dict exists $tracks $net]} {
            lappend strips $net
        }
    }
    set count [llength $strips]
    set bottom [expr {$y_low + $reach}]
    set top [expr {$y_high - 0.25}]
    if {$count > 1 && ($top - $bottom) / ($count - 1) < 0.5} {
        error "row $tag: $count strips do not fit in w = $w"
    }
    set index 0
    foreach net $strips {
        if {$count == 1} {
            set y [expr {($bottom + $top) / 2.0}]
        } else {
            set y [expr {$bottom + $index * ($top - $bottom) / ($count - 1)}]
        }
        set xs [lsort -real [dict get $places $net]]
        foreach cx $xs {via1_pad $cx $y}
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$net eq $rail} {
            set x1 $band_x
            via1_pad $band_x $y
        } elseif {[dict exists $tracks $net]} {
            set x2 [dict get $tracks $net]
            via2_pad $x2 $y
            lappend reached $net $y
        }
        rect metal2 [expr {$x1 - $reach}] [expr {$y - 0.13}] [expr {$x2 + $reach}] [expr {$y + 0.13}]
        dict set strip_y $net $y
        incr index
    }

    # gate strip along the straps, to the band or to its track
    set g1 [expr {$y_high + $gate_gap}]
    set g2 [expr {$g1 + 0.23}]
    set gy [expr {($g1 + $g2) / 2.0}]
    if {$gate eq $rail} {
        rect metal1 $band_left $g1 $strap_high $g2
    } else {
        set x2 [dict get $tracks $gate]
        rect metal1 $strap_low $g1 $x2 $g2
        via1_pad $x2 $gy
        via2_pad $x2 $gy
        lappend reached $gate $gy
        # The gate's own output strip ends on the same track, and the two
        # pads are joined so that they leave no notch.
        if {[dict exists $strip_y $gate]} {
            set half [expr {$::pad / 2.0}]
            rect metal2 [expr {$x2 - $half}] [dict get $strip_y $gate] [expr {$x2 + $half}] $gy
        }
    }
    return $reached
}

#----------------------------------------------------------------
# One column: rows over each other, tracks on the right
#----------------------------------------------------------------
proc row_top {row} {
    lassign $row kind w
    if {$kind eq "n"} {return 0.485} else {return 0.53}
}

# The latch-up rules want every diffusion within 15 um of a tap, so a
# column whose rows are longer than that gets a bare tap band inside,
# after device inner. Returns the column's right end, top, track places
# and the inner band's centre.
proc draw_column {rows tag band_x y_base rail order inner} {
    global band tap_gap track_pitch track_gap
    set x0 [expr {$band_x + $band / 2.0 + $tap_gap}]

    # tracks: nets in the bus order first, then those shared by rows
    set seen [dict create]
    foreach row $rows {
        set nets [list [lindex $row 2]]
        foreach device [lindex $row 3] {lappend nets {*}[lindex $device 2]}
        foreach net [lsort -unique $nets] {dict incr seen $net}
    }
    set names {}
    foreach net $order {
        if {[dict exists $seen $net]} {lappend names $net}
    }
    dict for {net rows_of} $seen {
        if {$net ne $rail && $rows_of > 1 && $net ni $names} {lappend names $net}
    }
    set width 0
    foreach row $rows {
        set width [expr {max($width, [row_width $row $inner])}]
    }
    set x_track [expr {$x0 + $width + $track_gap}]
    set tracks [dict create]
    foreach net $names {
        dict set tracks $net $x_track
        set x_track [expr {$x_track + $track_pitch}]
    }

    set y [expr {$y_base + $band + $tap_gap + 0.13}]
    set reach [dict create]
    set index 0
    foreach row $rows {
        foreach {net y_net} [draw_row $row ${tag}_$index $x0 $y $band_x $tracks $rail $inner] {
            dict lappend reach $net $y_net
        }
        set top [expr {$y + [lindex $row 1] + [row_top $row]}]
        set y [expr {$y + [lindex $row 1] + $::row_extra}]
        incr index
    }
    set right [expr {$x_track - $track_pitch + $::track_width / 2.0 + $tap_gap}]
    set places [dict create]
    dict for {net x} $tracks {
        set ys [lsort -real [dict get $reach $net]]
        dict set places $net [list $x [lindex $ys 0] [lindex $ys end]]
    }
    set inner_x ""
    if {$inner ne ""} {
        set first [lrange [lindex $rows 0 3] 0 $inner]
        set inner_x [expr {$x0 + [row_width [lreplace [lindex $rows 0] 3 3 $first] ""] + $tap_gap + $band / 2.0}]
    }
    return [list $right [expr {$top + $tap_gap}] $places $inner_x]
}

# Columns side by side in one tap ring, each column {rows inner}.
# Returns the right end, the top and every column's tracks.
proc draw_region {kind columns x_base y_base order} {
    global band
    if {$kind eq "n"} {set rail vss} else {set rail vdd}
    set x [expr {$x_base + $band / 2.0}]
    set bands [list $x]
    set top $y_base
    set tracks {}
    set index 0
    set inner_bands {}
    foreach column $columns {
        lassign $column rows inner
        lassign [draw_column $rows $kind$index $x $y_base $rail $order $inner] right column_top places inner_x
        set x [expr {$right + $band / 2.0}]
        lappend bands $x
        if {$inner_x ne ""} {lappend inner_bands $inner_x}
        set top [expr {max($top, $column_top)}]
        lappend tracks $places
        incr index
    }
    set x_end [expr {$x + $band / 2.0}]
    foreach xb $bands {
        tap_band $kind [expr {$xb - $band / 2.0}] $y_base [expr {$xb + $band / 2.0}] [expr {$top + $band}]
    }
    foreach xb $inner_bands {
        tap_band $kind [expr {$xb - $band / 2.0}] $y_base [expr {$xb + $band / 2.0}] [expr {$top + $band}] 1
    }
    tap_band $kind $x_base $y_base $x_end [expr {$y_base + $band}]
    tap_band $kind $x_base $top $x_end [expr {$top + $band}]
    if {$kind eq "p"} {
        set m $::well_margin
        rect nwell [expr {$x_base - $m}] [expr {$y_base - $m}] \
            [expr {$x_end + $m}] [expr {$top + $band + $m}]
    }
    mark_label $rail metal1 $x_base $y_base [expr {$x_base + $band}] [expr {$y_base + $band}]
    return [list $x_end [expr {$top + $band}] $tracks]
}

#----------------------------------------------------------------
# Rows of the block
#----------------------------------------------------------------
# nmos unit: two 10/20 in series under a 20/4 drawn as two fingers,
# whose outer contacts are the middle node and the centre one the output
proc nmos_unit {stem output} {
    return [list n 10 iref [list \
        [list 20 1 [list vss ${stem}s]] \
        [list 20 1 [list ${stem}s $stem]] \
        [list 4 2 [list $stem $output $stem]]]]
}
set nmos_dummy {n 10 vss {{20 1 {vss vss}} {20 1 {vss vss}} {4 2 {vss vss vss}}}}

set columns {}
set count [dict create]
foreach units $unit_map {
    set rows [list $nmos_dummy]
    foreach unit $units {
        dict incr count $unit
        set stem [dict get $unit_stem $unit][dict get $count $unit]
        lappend rows [nmos_unit $stem [dict get $unit_output $unit]]
    }
    lappend rows $nmos_dummy
    lappend columns [list $rows 0]
}

# start-up sink 32/20 as two 16/20
set sink_dummy {n 16 vss {{20 1 {vss vss}}}}
set sink_row   {n 16 iref {{20 1 {vss sdn}}}}
lappend columns [list [list $sink_dummy $sink_row $sink_row $sink_dummy] ""]

# pmos pair: the 28/8 sources as 14/8 halves in the order P T T P, their
# 70/2 cascodes in five fingers beside the stacks. A narrow finger has a
# lower threshold in this kit, so the halves are single fingers as wide
# as they can be. Four fingers of 7 um lifted pgate 6 mV above the
# schematic's and cut the tail and pull-up copies by 8 %.
set source_dummy {p 14 vdd {{8 1 {vdd vdd}}}}
set pair_rows [list $source_dummy \
    {p 14 pgate {{8 1 {vdd pdio}}}} \
    {p 14 pgate {{8 1 {vdd ptop}}}} \
    {p 14 pgate {{8 1 {vdd ptop}}}} \
    {p 14 pgate {{8 1 {vdd pdio}}}} \
    $source_dummy]

set cascode_dummy {p 14 vdd {{2 5 {vdd vdd vdd vdd vdd vdd}}}}
set stack_dummy {p 3 vdd {{20 1 {vdd vdd}}}}
set stack_rows [list $cascode_dummy \
    {p 14 pgate {{2 5 {pdio pgate pdio pgate pdio pgate}}}} \
    {p 14 pgate {{2 5 {ptop rtop ptop rtop ptop rtop}}}} \
    $cascode_dummy $stack_dummy \
    {p 1 pgate {{20 1 {vdd tail1}}}} \
    {p 1 pgate {{20 1 {tail1 tail2}}}} \
    {p 1 pgate {{20 1 {tail2 tail3}}}} \
    {p 1 pgate {{20 1 {tail3 tail}}}} \
    {p 3 pgate {{20 1 {vdd spu1}}}} \
    {p 3 pgate {{20 1 {spu1 spu}}}} \
    $stack_dummy]

#----------------------------------------------------------------
# Bias block
#----------------------------------------------------------------
load bias
units microns
snap internal

set buses {iref pgate rbot ik idiv sdn rtop tail spu pdio ptop}
lassign [draw_region n $columns 0 0 $buses] n_end n_top n_tracks
set p_base [expr {$n_end + $region_gap + $well_margin}]
lassign [draw_region p [list [list $pair_rows ""] [list $stack_rows ""]] $p_base 0 $buses] p_end p_top p_tracks

# tracks up to the buses above both regions
set y_bus [expr {max($n_top, $p_top) + $well_margin + $bus_gap}]
set bus_y [dict create]
foreach net $buses {
    dict set bus_y $net $y_bus
    set y_bus [expr {$y_bus + $bus_pitch}]
}
set half_track [expr {$track_width / 2.0}]
foreach places [concat $n_tracks $p_tracks] {
    dict for {net place} $places {
        lassign $place x low high
        if {[dict exists $bus_y $net]} {
            set high [dict get $bus_y $net]
            via2_pad $x $high
            dict lappend bus_ends $net $x
        }
        rect metal3 [expr {$x - $half_track}] [expr {$low - $half_track}] \
            [expr {$x + $half_track}] [expr {$high + $half_track}]
    }
}

# buses, labelled at their left end
set half_bus [expr {$pad / 2.0}]
foreach net $buses {
    set y [dict get $bus_y $net]
    set xs [lsort -real [dict get $bus_ends $net]]
    set x1 [expr {[lindex $xs 0] - 2.0}]
    set x2 [expr {[lindex $xs end] + $half_bus}]
    rect metal2 $x1 [expr {$y - $half_bus}] $x2 [expr {$y + $half_bus}]
    if {$net ni {pgate pdio ptop}} {
        mark_label $net metal2 $x1 [expr {$y - $half_bus}] [expr {$x1 + 1.0}] [expr {$y + $half_bus}]
    }
}

# ports in the schematic's order
set index 1
foreach net {iref rtop rbot ik tail sdn spu idiv vdd vss} {
    box values {*}[dict get $label_box $net]
    port make $index
    incr index
}

select top cell
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
