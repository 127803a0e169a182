#---------------------------------------------------------------------
# ladder_caps.tcl  Drawn ladder capacitors, MIM plates in common centroid
#---------------------------------------------------------------------

#----------------------------------------------------------------
# Unit plates
#----------------------------------------------------------------
# Plates of each half: {size top bottom}, sizes as in the schematic
set plates {
    1p {28.58 n1p  n1n}
    1n {28.58 n1n  n1p}
    2p {27.04 n2p  n2n}
    2n {27.04 n2n  n2p}
    3p {28.17 outp outn}
    3n {28.17 outn outp}
}
set dummy_size 28.58   ;# as C1, the largest plate

set gds_out [expr {[info exists ::env(GDS_OUT)] ? $::env(GDS_OUT) : "build/gds/ladder_caps.gds"}]

# Rows from the top, dummy ring left out. Each half's plates sum to the
# centre site in x and y, which is a dummy because every half is odd.
set rows {
    {2n 2p 1p 2n 3p 2p 1n 2p 3n}
    {3n 1n 2n 1p -- 2n 3p 2n 2p}
    {2p 2p 3p 2n 3n 1n 2p 1p 2n}
}

# Tracks of each channel from the top, and trunks from the outside.
# Nodes are kept apart by vss, so that wiring adds to each node's own
# capacitance rather than coupling one node to the next.
set tracks {vss n1p n1n vss n2p n2n vss outp outn vss}
set trunks {n1p n1n vss n2p n2n vss outp outn}

#----------------------------------------------------------------
# Drawing rules
#----------------------------------------------------------------
# Offsets of the generated plate from its capm edges
set bottom_surround 0.20   ;# metal3 past capm
set strip_in        1.16   ;# bottom contact strip, from the right capm edge
set strip_out       1.64
set metal3_right    1.66

set plate_gap    1.20   ;# metal3 to metal3 across a column gap
set track_width  0.50
set track_pitch  1.50   ;# 1 um spacing against sidewall coupling
set track_gap    1.40   ;# plate metal3 to the nearest track, capm.11 and capm.2b
set via3_size    0.32
set trunk_gap    1.00   ;# ring metal3 to the first trunk
set band         0.41   ;# substrate tap band
set tap_gap      0.60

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

# The generator's bounding box starts at the box's corner, with the
# capm inset by the bottom surround. The top contact is the narrowest
# strip (ccov 1), because Magic's extraction counts metal4 over metal3
# inside the capm as wiring, though the capm lies between them. A full
# contact would add 84 aF/um2 to every plate, about 4 % of each
# capacitor.
proc place_plate {name x y size} {
    set corner [expr {$size / 2.0 + $::bottom_surround}]
    set llx [on_grid [expr {$x - $corner}]]
    set lly [on_grid [expr {$y - $corner}]]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size nx 1 ny 1 ccov 1
}

# x of the bottom contact strip's centre
proc strip_x {x size} {
    return [expr {$x + $size / 2.0 + ($::strip_in + $::strip_out) / 2.0}]
}

# Top plate tied to its own bottom contact strip
proc short_plate {x y size} {
    set half [expr {$size / 2.0}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 1.0}] \
        [expr {$x + $half + $::strip_out}] [expr {$y + 1.0}]
}

# Metal4 stub from a plate down to its track, via3 at the track
proc stub {x y_from y_track} {
    set half [expr {$::track_width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {$y_track - $half}] [expr {$x + $half}] $y_from
    square via3 $x $y_track $::via3_size
}

set label_box [dict create]
proc mark_label {net layer x1 y1 x2 y2} {
    set corners [list [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um]
    box values {*}$corners
    label $net c $layer
    dict set ::label_box $net $corners
}

#----------------------------------------------------------------
# Array
#----------------------------------------------------------------
load ladder_caps
units microns
snap internal

set columns [llength [lindex $rows 0]]
set row_count [llength $rows]
set biggest $dummy_size
dict for {kind plate} $plates {
    set biggest [expr {max($biggest, [lindex $plate 0])}]
}
set pitch_x [on_grid [expr {$biggest + $bottom_surround + $metal3_right + $plate_gap}]]
set channel [expr {2 * $track_gap + [llength $tracks] * $track_pitch}]
set pitch_y [on_grid [expr {$biggest + 2 * $bottom_surround + $channel}]]

# site (i, j): column i and row j of the ring, row 0 at the bottom
proc site_x {i} {return [expr {$i * $::pitch_x}]}
proc site_y {j} {return [expr {$j * $::pitch_y}]}

# track k of the channel under ring row j
proc track_y {j k} {
    set middle [expr {[site_y $j] - $::pitch_y / 2.0}]
    set first [expr {([llength $::tracks] - 1) / 2.0}]
    return [expr {$middle + ($first - $k) * $::track_pitch}]
}

set last_i [expr {$columns + 1}]
set last_j [expr {$row_count + 1}]

# plates, each with its two stubs into the channel below
set reach [dict create]
for {set r 0} {$r < $row_count} {incr r} {
    set j [expr {$row_count - $r}]
    set y [site_y $j]
    for {set c 0} {$c < $columns} {incr c} {
        set i [expr {$c + 1}]
        set x [site_x $i]
        set kind [lindex $rows $r $c]
        if {$kind eq "--"} {
            place_plate dummy_${i}_$j $x $y $dummy_size
            short_plate $x $y $dummy_size
            set xs [strip_x $x $dummy_size]
            set k [lsearch $tracks vss]
            stub $xs [expr {$y - $dummy_size / 2.0 + 0.5}] [track_y $j $k]
            continue
        }
        lassign [dict get $plates $kind] size top bottom
        place_plate c${kind}_${i}_$j $x $y $size
        set half [expr {$size / 2.0}]

        set k [lsearch $tracks $top]
        stub $x [expr {$y - $half + 1.0}] [track_y $j $k]
        dict lappend reach [list $j $top] $x

        set k [lsearch $tracks $bottom]
        set xs [strip_x $x $size]
        stub $xs [expr {$y - $half + 0.5}] [track_y $j $k]
        dict lappend reach [list $j $bottom] $xs
    }
}

#----------------------------------------------------------------
# Dummy ring
#----------------------------------------------------------------
# Every dummy has its top plate on its own bottom plate, and the ring is
# joined to vss: metal4 along the strips of the side columns, metal3
# across the gaps of the top and bottom rows.
set half_dummy [expr {$dummy_size / 2.0}]
for {set i 0} {$i <= $last_i} {incr i} {
    foreach j [list 0 $last_j] {
        place_plate dummy_${i}_$j [site_x $i] [site_y $j] $dummy_size
        short_plate [site_x $i] [site_y $j] $dummy_size
        if {$i < $last_i} {
            set x1 [expr {[site_x $i] + $half_dummy + $metal3_right - 0.5}]
            set x2 [expr {[site_x [expr {$i + 1}]] - $half_dummy - $bottom_surround + 0.5}]
            rect metal3 $x1 [expr {[site_y $j] - 1.0}] $x2 [expr {[site_y $j] + 1.0}]
        }
    }
}
for {set j 1} {$j < $last_j} {incr j} {
    foreach i [list 0 $last_i] {
        place_plate dummy_${i}_$j [site_x $i] [site_y $j] $dummy_size
        short_plate [site_x $i] [site_y $j] $dummy_size
    }
}
set strip_half [expr {($strip_out - $strip_in) / 2.0}]
foreach i [list 0 $last_i] {
    set xs [strip_x [site_x $i] $dummy_size]
    rect metal4 [expr {$xs - $strip_half}] [site_y 0] [expr {$xs + $strip_half}] [site_y $last_j]
}

#----------------------------------------------------------------
# Tracks and trunks
#----------------------------------------------------------------
# Trunks run left of the ring. The vss tracks end on the ring's side
# columns and on the vss trunks.
set ring_left [expr {[site_x 0] - $half_dummy - $bottom_surround}]
set half_track [expr {$track_width / 2.0}]
set trunk_x {}
set index 0
foreach net $trunks {
    lappend trunk_x [expr {$ring_left - $trunk_gap - $half_track \
        - ([llength $trunks] - 1 - $index) * $track_pitch}]
    incr index
}
set vss_trunks {}
foreach net $trunks x $trunk_x {
    if {$net eq "vss"} {lappend vss_trunks $x} else {dict set net_trunk $net $x}
}
set ring_lines [list [strip_x [site_x 0] $dummy_size] [strip_x [site_x $last_i] $dummy_size]]

# signal tracks, each from its trunk to its last stub
set trunk_ends [dict create]
dict for {key xs} $reach {
    lassign $key j net
    if {$net eq "vss"} continue
    set y [track_y $j [lsearch $tracks $net]]
    set x_trunk [dict get $net_trunk $net]
    set x_end [expr {[tcl::mathfunc::max {*}$xs] + $half_track}]
    rect metal3 [expr {$x_trunk - $half_track}] [expr {$y - $half_track}] $x_end [expr {$y + $half_track}]
    square via3 $x_trunk $y $via3_size
    dict lappend trunk_ends $net $y
}

# vss tracks across the whole ring
set vss_left [expr {[lindex $vss_trunks 0] - $half_track}]
set vss_right [expr {[lindex $ring_lines 1] + $half_track}]
for {set j 1} {$j <= $row_count} {incr j} {
    foreach net $tracks k [lsearch -all $tracks *] {
        if {$net ne "vss"} continue
        set y [track_y $j $k]
        rect metal3 $vss_left [expr {$y - $half_track}] $vss_right [expr {$y + $half_track}]
        foreach x [concat $vss_trunks $ring_lines] {
            square via3 $x $y $via3_size
        }
        dict lappend trunk_ends vss $y
    }
}

# trunks, signal ports labelled at the top
foreach net $trunks x $trunk_x {
    set ys [dict get $trunk_ends $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - $half_track}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $half_track}]
    rect metal4 [expr {$x - $half_track}] $low [expr {$x + $half_track}] $high
    if {$net ne "vss"} {
        mark_label $net metal4 [expr {$x - $half_track}] [expr {$high - 1.0}] \
            [expr {$x + $half_track}] $high
    }
}

#----------------------------------------------------------------
# Substrate tap
#----------------------------------------------------------------
# A tap band under the bottom dummy row, tied to the ring through a
# via stack at the first gap.
set ring_bottom [expr {[site_y 0] - $half_dummy - $bottom_surround}]
set tap_top [expr {$ring_bottom - $tap_gap}]
set tap_low [expr {$tap_top - $band}]
set tap_left $ring_left
set tap_right [expr {[site_x $last_i] + $half_dummy + $metal3_right}]
rect psd $tap_left $tap_low $tap_right $tap_top
set inset [expr {($band - 0.17) / 2.0}]
rect psc [expr {$tap_left + $inset}] [expr {$tap_low + $inset}] \
    [expr {$tap_right - $inset}] [expr {$tap_top - $inset}]
rect locali $tap_left $tap_low $tap_right $tap_top
rect mcon [expr {$tap_left + $inset}] [expr {$tap_low + $inset}] \
    [expr {$tap_right - $inset}] [expr {$tap_top - $inset}]
rect metal1 $tap_left $tap_low $tap_right $tap_top
mark_label vss metal1 $tap_left $tap_low [expr {$tap_left + 2.0}] $tap_top

# The tie fills the whole gap, because a narrower strip would sit under
# the 0.4 um spacing of wide metal3 to both plates.
set tie_left [expr {[site_x 0] + $half_dummy + $metal3_right}]
set tie_x [expr {$tie_left + $plate_gap / 2.0}]
set tie_y [expr {($tap_low + $tap_top) / 2.0}]
square metal1 $tie_x $tie_y 0.41
square via1 $tie_x $tie_y 0.26
square metal2 $tie_x $tie_y 0.50
square via2 $tie_x $tie_y 0.32
rect metal3 $tie_left [expr {$tie_y - 0.25}] [expr {$tie_left + $plate_gap}] [site_y 0]

# ports in the schematic's order
set index 1
foreach net {n1p n1n n2p n2n outp outn vss} {
    box values {*}[dict get $label_box $net]
    port make $index
    incr index
}

select top cell
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
