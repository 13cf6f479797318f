# Tank core layout

set workdir [file normalize [lindex $argv end-1]]
set gdsfile [file normalize [lindex $argv end]]
file mkdir $workdir [file dirname $gdsfile]
cd $workdir
foreach old [glob -nocomplain *.mag] { file delete $old }

drc off
snap internal
cellname create tank_core
load tank_core

# Snap and paint in microns

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Draw a contact with landing pads
proc via {type x y {size 0.2} {pad 0}} {
    set pad [expr {max($pad, $size / 2.0 + 0.05)}]
    set half [expr {$size / 2.0}]
    switch $type {
        via1 { set layers {m1 m2} }
        via2 { set layers {m2 m3} }
        via3 { set layers {m3 m4} }
        via4 { set layers {m4 m5} }
        via5 { set layers {m5 m6}; set pad [expr {$half + 0.5}] }
    }
    foreach layer $layers {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack contacts between two layers
proc stack {x y from to {size 0.2}} {
    set order {m1 via1 m2 via2 m3 via3 m4 via4 m5}
    set start [lsearch $order $from]
    set stop [lsearch $order $to]
    for {set i [expr {$start + 1}]} {$i < $stop} {incr i 2} {
        via [lindex $order $i] $x $y $size 0.2
    }
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Read the rectangles of a saved cell
proc read_cell {cell} {
    set handle [open $cell.mag]
    set section ""
    set shapes [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $section [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $handle
    return $shapes
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Make a generator cell and read its terminals
proc make_device {kind params} {
    global devices
    set cell [magic::gencell_makecell sg13g2::$kind {*}$params]
    if {[info exists devices($cell)]} { return $cell }
    load $cell
    save
    load tank_core
    set shapes [read_cell $cell]
    set all {}
    foreach section [dict keys $shapes] {
        if {$section ne "checkpaint"} { lappend all {*}[dict get $shapes $section] }
    }
    set contacts {}
    foreach section {ndiffc pdiffc} {
        if {[dict exists $shapes $section]} { lappend contacts {*}[dict get $shapes $section] }
    }
    set xs [lsort -real -unique [lmap r $contacts { expr {([lindex $r 0] + [lindex $r 2]) / 2.0} }]]
    set overlap [expr {[dict exists $params doverlap] ? [dict get $params doverlap] : 1}]
    set drains {}
    set sources {}
    if {$overlap} {
        set k 0
        foreach x $xs {
            if {$k % 2 == 0} { lappend drains $x } else { lappend sources $x }
            incr k
        }
    } else {
        for {set k 0} {$k < [llength $xs]} {incr k 2} {
            set west [lindex $xs $k]
            set east [lindex $xs [expr {$k + 1}]]
            if {($k / 2) % 2 == 0} {
                lappend drains $west; lappend sources $east
            } else {
                lappend drains $east; lappend sources $west
            }
        }
    }
    lassign [bounds $contacts] -> cy1 -> cy2
    set contact_rows [lsort -real -unique [lmap r $contacts { lindex $r 1 }]]
    set gates [dict get $shapes polycont]
    set gate_rows {}
    foreach y [lsort -real -unique [lmap r $gates { lindex $r 1 }]] {
        set row {}
        foreach r $gates { if {[lindex $r 1] == $y} { lappend row $r } }
        lappend gate_rows [bounds $row]
    }
    lassign [bounds $gates] gx1 -> gx2 gy2
    set top {}
    foreach r $gates { if {[lindex $r 3] == $gy2} { lappend top $r } }
    lassign [bounds $top] gx1 gy1 gx2 gy2
    lassign [bounds [dict get $shapes metal1]] mx1 my1 mx2 my2
    set devices($cell) [dict create D $drains S $sources cy1 $cy1 cy2 $cy2 \
        contact_rows $contact_rows gate_rows $gate_rows \
        contact_height [expr {[lindex $contacts 0 3] - [lindex $contacts 0 1]}] \
        gx1 $gx1 gx2 $gx2 gy1 $gy1 gy2 $gy2 m1 [list $mx1 $my1 $mx2 $my2] bbox [bounds $all]]
    return $cell
}

proc shifted {xs dx} { lmap x $xs { expr {$x + $dx} } }

# Place a cell and return its geometry there
proc place {cell x y} {
    global devices
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    set g $devices($cell)
    set x [snap $x]; set y [snap $y]
    lassign [dict get $g bbox] a b c d
    lassign [dict get $g m1] e f h i
    set gate_rows [lmap r [dict get $g gate_rows] {
        lassign $r r1 r2 r3 r4
        list [expr {$r1 + $x}] [expr {$r2 + $y}] [expr {$r3 + $x}] [expr {$r4 + $y}]
    }]
    return [dict create D [shifted [dict get $g D] $x] S [shifted [dict get $g S] $x] \
        contact_rows [shifted [dict get $g contact_rows] $y] gate_rows $gate_rows \
        contact_height [dict get $g contact_height] \
        cy1 [expr {[dict get $g cy1] + $y}] cy2 [expr {[dict get $g cy2] + $y}] \
        gx1 [expr {[dict get $g gx1] + $x}] gx2 [expr {[dict get $g gx2] + $x}] \
        gy1 [expr {[dict get $g gy1] + $y}] gy2 [expr {[dict get $g gy2] + $y}] \
        m1 [list [expr {$e + $x}] [expr {$f + $y}] [expr {$h + $x}] [expr {$i + $y}]] \
        bbox [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]]
}

proc rightmost {geometry} {
    return [tcl::mathfunc::max {*}[dict get $geometry D] {*}[dict get $geometry S]]
}

proc width_of {cell} {
    global devices
    lassign [dict get $devices($cell) bbox] a b c d
    return [expr {$c - $a}]
}

proc height_of {cell} {
    global devices
    lassign [dict get $devices($cell) bbox] a b c d
    return [expr {$d - $b}]
}

# Place a cell by the lower left corner of its outline
proc place_corner {cell x y} {
    global devices
    lassign [dict get $devices($cell) bbox] a b c d
    return [place $cell [expr {$x - $a}] [expr {$y - $b}]]
}

# Run terminal strips up to a track or down to a tap
proc strips_up {geometry terminal ytrack} {
    foreach x [dict get $geometry $terminal] {
        vwire m2 $x [dict get $geometry cy1] [expr {$ytrack + 0.15}] 0.2
        via via2 $x $ytrack
    }
}

proc strips_down_track {geometry terminal ytrack} {
    foreach x [dict get $geometry $terminal] {
        vwire m2 $x [expr {$ytrack - 0.15}] [dict get $geometry cy2] 0.2
        via via2 $x $ytrack
    }
}

proc strips_down {geometry terminal ystrip} {
    foreach x [dict get $geometry $terminal] {
        vwire m2 $x [expr {$ystrip - 0.15}] [dict get $geometry cy2] 0.2
        via via1 $x $ystrip
    }
}

# Strap the top gate contacts and raise them
proc gate_riser {geometry xriser ytrack} {
    set y1 [dict get $geometry gy1]
    set y2 [dict get $geometry gy2]
    set xa [expr {min([dict get $geometry gx1], $xriser) - 0.05}]
    set xb [expr {max([dict get $geometry gx2], $xriser) + 0.05}]
    rect m1 $xa $y1 $xb $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    via via1 $xriser $yc
    if {$ytrack > $yc} {
        vwire m2 $xriser $yc [expr {$ytrack + 0.15}] 0.2
        via via2 $xriser $ytrack
    } else {
        vwire m2 $xriser [expr {$ytrack - 0.15}] $yc 0.2
        via via1 $xriser $ytrack
    }
}

# Grow narrow contact pads to the metal1 minimum area
proc grow_pads {geometry} {
    set height [dict get $geometry contact_height]
    foreach y [dict get $geometry contact_rows] {
        set bottom [expr {$y - 0.17}]
        set top [expr {$y + $height + 0.17}]
        foreach r [dict get $geometry gate_rows] {
            lassign $r -> gate_bottom -> gate_top
            if {$gate_top <= $y} { set bottom [expr {max($bottom, $gate_top + 0.185)}] }
            if {$gate_bottom >= $y + $height} { set top [expr {min($top, $gate_bottom - 0.185)}] }
        }
        foreach x [concat [dict get $geometry D] [dict get $geometry S]] {
            rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
        }
    }
}

# Lengthen each gate by one grid step on its right edge, for lengths off the
# 10 nm grid that the generator would round up
proc stretch_gates {geometry width} {
    set xs [lsort -real [concat [dict get $geometry D] [dict get $geometry S]]]
    set centre [expr {([dict get $geometry cy1] + [dict get $geometry cy2]) / 2.0}]
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set xg [expr {([lindex $xs $k] + [lindex $xs [expr {$k - 1}]]) / 2.0}]
        rect poly [expr {$xg + 0.07}] [expr {$centre - $width / 2.0 - 0.18}] \
            [expr {$xg + 0.075}] [expr {[dict get $geometry gy1] + 0.01}]
    }
}

# Draw tap strips under a metal1 strap
proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    hwire m1 $x1 $x2 $y 0.3
}

proc ntap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    hwire m1 $x1 $x2 $y 0.3
}

set nmos {topc 1 botc 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 guard 0 doports 0}
set narrow {gate_to_polycont 0.40}
set pitch 0.6

# Draw the Q array. The tank axis is x = 0, with tp on the left and tn on
# the right. The Q array lies below the TopMetal1 feed bars and the bank
# above them.

set copies {0 1 2 3 4 5 B}
set pair_w   {0 0.3 1 0.54 2 1.08 3 2.16 4 4.32 5 8.64 B 8.64}
set pair_ng  {0 2 1 2 2 2 3 2 4 4 5 8 B 8}
set switch_w {0 2 1 4 2 8 3 16 4 32 5 64 B 64}
set tail_units {1 1 2 2 3 4 4 8 5 16 B 16}

# Interleave the 8 um tail units about the row centre, with XT1 and the
# 4 um XT0 in the middle
set slots {}
foreach copy {2 3 4 5 B} {
    set count [expr {[dict get $tail_units $copy] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        lappend slots [list [expr {($i + 0.5) / $count}] $copy]
    }
}
set half_row [lmap s [lsort -real -index 0 $slots] { lindex $s 1 }]
set tail_order [concat $half_row 1 0 [lreverse $half_row]]

# Keep the 2 um tail fingers of the schematic, because the tail current per
# width depends on the finger width (16 um fingers carry 39 % more at the
# same total width and 0.55 V). Top-align the units so that one strap
# carries vtail.
set tail_cell [make_device sg13_lv_nmos [concat {w 2 l 0.5 nf 4} $nmos]]
set lsb_cells [dict create 0 [make_device sg13_lv_nmos [concat {w 2 l 0.5 nf 2} $nmos]]]
set unit_pitch [expr {[width_of $tail_cell] + 0.6}]
set tail_count [llength $tail_order]
set tail_span [expr {($tail_count - 1) * $unit_pitch}]
set x_first [expr {-$tail_span / 2.0}]
set dummy_gap [expr {$unit_pitch + 2.5}]
set x_left [expr {min($x_first - $dummy_gap - $unit_pitch - 3.0, -46.0)}]
set x_right [expr {-$x_left}]

# Draw the bottom tap strip
set y_vss 0.6
ptap [expr {$x_left}] [expr {$x_right}] $y_vss

# Plan channel A tracks
set y_tail [expr {1.6 - [lindex [dict get $devices($tail_cell) bbox] 1]}]
set tail_top [expr {$y_tail + [lindex [dict get $devices($tail_cell) bbox] 3]}]
set y_vtail [expr {$tail_top + 0.6}]
foreach copy $copies k {0 1 2 3 4 5 6} {
    set y_tc_low($copy) [expr {$y_vtail + ($k + 1) * $pitch}]
    set y_tc_high($copy) [expr {$y_vtail + ($k + 8) * $pitch}]
}
set channel_a_top [expr {$y_vtail + 14 * $pitch}]

# Draw tail units
set tail_gates {}
set i 0
foreach copy $tail_order {
    set cell [expr {[dict exists $lsb_cells $copy] ? [dict get $lsb_cells $copy] : $tail_cell}]
    set y [expr {$y_tail + [dict get $devices($tail_cell) gy1] - [dict get $devices($cell) gy1]}]
    set g [place $cell [expr {$x_first + $i * $unit_pitch}] $y]
    strips_up $g D $y_tc_low($copy)
    strips_down $g S $y_vss
    lappend tail_gates $g
    incr i
}
set first [lindex $tail_gates 0]
set last [lindex $tail_gates end]
rect m1 [dict get $first gx1] [dict get $first gy1] [dict get $last gx2] [dict get $last gy2]
gate_riser $first [expr {[lindex [dict get $first D] 0] - 0.9}] $y_vtail
hwire m3 $x_left [expr {[lindex [dict get $last D] end]}] $y_vtail 0.3

# Tie the tail dummies to the tap strip
foreach x [list [expr {$x_first - $dummy_gap}] [expr {$x_first + $tail_span + $dummy_gap}]] side {left right} {
    set g [place [dict get $lsb_cells 0] $x $y_tail]
    strips_down $g D $y_vss
    strips_down $g S $y_vss
    if {$side eq "left"} {
        set xr [expr {[lindex [dict get $g D] 0] - 0.6}]
    } else {
        set xr [expr {[rightmost $g] + 0.6}]
    }
    gate_riser $g $xr $y_vss
}

# Place the enable switches and PMOS pull-ups. The switches use 8 um
# fingers, half the schematic's count, and conduct about 4 % more.
set y_row_s [expr {$channel_a_top + 0.8}]
set switch_geometry {}
set x [expr {-30.0}]
foreach copy $copies {
    set ng [expr {max(1, [dict get $switch_w $copy] / 8)}]
    set cell [make_device sg13_lv_nmos [concat [list w [expr {[dict get $switch_w $copy] / double($ng)}] l 0.13 nf $ng] $nmos]]
    set g [place_corner $cell $x $y_row_s]
    dict set switch_geometry $copy $g
    set x [expr {[lindex [dict get $g bbox] 2] + 1.4}]
}
set pmos_cell [make_device sg13_lv_pmos [concat {w 0.15 l 0.13 nf 1} $nmos]]
set x_well [expr {$x + 0.5}]
set pmos_geometry {}
foreach copy $copies {
    set g [place_corner $pmos_cell [expr {$x + 0.8}] [expr {$y_row_s + 1.2}]]
    dict set pmos_geometry $copy $g
    set x [expr {[lindex [dict get $g bbox] 2] + 1.6}]
}
set row_s_top $y_row_s
dict for {copy g} $switch_geometry { set row_s_top [expr {max($row_s_top, [lindex [dict get $g bbox] 3])}] }
dict for {copy g} $pmos_geometry { set row_s_top [expr {max($row_s_top, [lindex [dict get $g bbox] 3])}] }
set x_well_end $x
rect nwell $x_well [expr {$y_row_s - 0.3}] $x_well_end [expr {$row_s_top + 0.4}]
set y_ntap_q [expr {$y_row_s + 0.35}]
ntap [expr {$x_well + 0.6}] [expr {$x_well_end - 0.6}] $y_ntap_q

# Plan channel B tracks
set y_q0 [expr {$row_s_top + 0.7}]
foreach copy {0 1 2 3 4 5} k {0 1 2 3 4 5} { set y_q($copy) [expr {$y_q0 + $k * $pitch}] }
set y_vdd_q [expr {$y_q0 + 6 * $pitch}]
foreach copy $copies k {0 1 2 3 4 5 6} {
    set y_csc_low($copy) [expr {$y_q0 + ($k + 7) * $pitch}]
    set y_csc_high($copy) [expr {$y_q0 + ($k + 14) * $pitch}]
}
set channel_b_top [expr {$y_q0 + 21 * $pitch}]

# Wire row S
dict for {copy g} $switch_geometry {
    strips_up $g D $y_csc_low($copy)
    strips_down_track $g S $y_tc_high($copy)
    set target [expr {$copy eq "B" ? $y_vdd_q : $y_q($copy)}]
    gate_riser $g [expr {[rightmost $g] + 0.55}] $target
}
dict for {copy g} $pmos_geometry {
    grow_pads $g
    strips_up $g D $y_csc_low($copy)
    strips_up $g S $y_vdd_q
    set target [expr {$copy eq "B" ? $y_vdd_q : $y_q($copy)}]
    gate_riser $g [expr {[rightmost $g] + 0.55}] $target
}
vwire m2 [expr {$x_well_end - 0.5}] $y_ntap_q [expr {$y_vdd_q + 0.15}] 0.2
via via1 [expr {$x_well_end - 0.5}] $y_ntap_q
via via2 [expr {$x_well_end - 0.5}] $y_vdd_q

# Make the pairs as A B B A halves
set y_row_p [expr {$channel_b_top + 0.8}]
set pair_cells {}
foreach copy $copies {
    set ng [dict get $pair_ng $copy]
    set finger [expr {[dict get $pair_w $copy] / double($ng)}]
    set extra {}
    if {$copy eq "0"} {
        # Draw 0.14 um and stretch to 0.145 um once placed, with the contacts
        # moved out by the same step
        set length 0.14
        set extra {gate_to_diffcont 0.195 diff_poly_space 0.075}
    } else {
        set length 0.13
    }
    set half [make_device sg13_lv_nmos [concat [list w $finger l $length nf [expr {$ng / 2}]] $nmos $extra]]
    set whole [make_device sg13_lv_nmos [concat [list w $finger l $length nf $ng] $nmos $extra]]
    dict set pair_cells $copy [list [list $copy a $half] [list $copy b $whole] [list $copy a $half]]
}
set dummy_cell [make_device sg13_lv_nmos [concat {w 1.08 l 0.13 nf 1} $nmos]]

# Place the copies in two groups about the axis, heavy copies outside
proc row_width {items} {
    set width 0
    foreach item $items { set width [expr {$width + [width_of [lindex $item 2]] + 1.2}] }
    return $width
}
set left_items [list [list - d $dummy_cell]]
foreach copy {5 3 1 0} { lappend left_items {*}[dict get $pair_cells $copy] }
set right_items {}
foreach copy {2 4 B} { lappend right_items {*}[dict get $pair_cells $copy] }
lappend right_items [list - d $dummy_cell]
set pair_geometry {}
set x [expr {-2.0 - [row_width $left_items]}]
set x_pair_left [expr {$x - 1.0}]
foreach items [list $left_items $right_items] {
    foreach item $items {
        lassign $item copy role cell
        set g [place_corner $cell $x [expr {$y_row_p + 4.6 - [height_of $cell]}]]
        lappend pair_geometry [list $copy $role $g]
        set x [expr {[lindex [dict get $g bbox] 2] + 1.2}]
    }
    set x_pair_right [expr {$x - 0.2}]
    set x 3.2
}
set row_p_top [expr {$y_row_p + 4.6}]
if {$x_pair_left < $x_left + 5.0 || $x_pair_right > $x_right - 5.0} { error "pair row is wider than the Q array" }

# Keep tp and tn between two vss tracks, crossed over at the axis so that
# each side of the tank gets the same strip lengths and neighbours
set y_vss_low [expr {$row_p_top + 0.7}]
set y_near [expr {$row_p_top + 1.7}]
set y_far [expr {$row_p_top + 3.1}]
set y_vss_q [expr {$row_p_top + 4.1}]
set channel_c_top [expr {$row_p_top + 4.6}]

proc pair_track {net x} {
    global y_near y_far
    if {($net eq "tp") == ($x < 0)} { return $y_near }
    return $y_far
}

foreach item $pair_geometry {
    lassign $item copy role g
    set xr [expr {[rightmost $g] + 0.55}]
    set xc [lindex [dict get $g D] 0]
    if {[dict get $g cy2] - [dict get $g cy1] < 0.3} { grow_pads $g }
    if {$copy eq "0"} { stretch_gates $g 0.15 }
    switch $role {
        a { set drain tp; set gate tn }
        b { set drain tn; set gate tp }
        d {
            strips_up $g D $y_vss_low; strips_up $g S $y_vss_low; gate_riser $g $xr $y_vss_low
            continue
        }
    }
    strips_up $g D [pair_track $drain $xc]
    strips_down_track $g S $y_csc_high($copy)
    gate_riser $g $xr [pair_track $gate $xc]
}
set y_ptap_p [expr {$channel_b_top + 0.4}]
ptap [expr {$x_left}] [expr {$x_right}] $y_ptap_p

# Cross tp over on metal4 and tn on metal3 at the axis
hwire m3 $x_pair_left -0.75 $y_near 1.0
hwire m3 0.75 $x_pair_right $y_far 1.0
via via3 -0.9 $y_near
via via3 0.9 $y_far
vwire m4 -0.9 [expr {$y_near - 0.25}] [expr {$y_far + 0.25}] 0.5
hwire m4 -1.15 1.15 $y_far 0.5
hwire m3 $x_pair_left 0.4 $y_far 1.0
hwire m3 -0.4 $x_pair_right $y_near 1.0
rect m3 -0.4 [expr {$y_near - 0.5}] 0.4 [expr {$y_far + 0.5}]
hwire m3 $x_left $x_right $y_vss_low 0.4
hwire m3 $x_left $x_right $y_vss_q 0.4

# Draw channel A and B tracks, joined low to high at the left end
set x_jumper [expr {$x_left + 1.0}]
foreach copy $copies k {0 1 2 3 4 5 6} {
    set xj [expr {$x_jumper + $k * 0.6}]
    hwire m3 $xj $x_right $y_tc_low($copy) 0.3
    hwire m3 $xj $x_right $y_tc_high($copy) 0.3
    vwire m2 $xj [expr {$y_tc_low($copy) - 0.15}] [expr {$y_tc_high($copy) + 0.15}] 0.2
    via via2 $xj $y_tc_low($copy)
    via via2 $xj $y_tc_high($copy)
    hwire m3 $xj $x_right $y_csc_low($copy) 0.3
    hwire m3 $xj $x_right $y_csc_high($copy) 0.3
    vwire m2 $xj [expr {$y_csc_low($copy) - 0.15}] [expr {$y_csc_high($copy) + 0.15}] 0.2
    via via2 $xj $y_csc_low($copy)
    via via2 $xj $y_csc_high($copy)
}
foreach copy {0 1 2 3 4 5} { hwire m3 $x_left $x_right $y_q($copy) 0.3 }
hwire m3 $x_left $x_right $y_vdd_q 0.3

# Join the two vss rails at both ends of the array
foreach xs [list [expr {$x_left + 0.4}] [expr {$x_right - 0.4}]] {
    vwire m4 $xs $y_vss [expr {$y_vss_q + 0.2}] 0.4
    stack $xs $y_vss m1 m4
    stack $xs $y_ptap_p m1 m4
    via via3 $xs $y_vss_low
    via via3 $xs $y_vss_q
}

puts "tank_core: Q array drawn"

# Set the feed bar height

set feed_gap 0.9
set feed_width 8.0
set y_feed [expr {$channel_c_top - 3.0}]
set y_feed_top [expr {$y_feed + $feed_width}]

# Drop tp and tn to their near tracks on a via stack each
foreach side {-1 1} {
    set xs [expr {$side * 3.0}]
    via via3 $xs $y_near 0.8
    via via4 $xs $y_near 0.8
    via via5 $xs $y_near 0.8
}

# Draw the capacitor bank

set units {0 1 1 2 2 4 3 8 4 16 5 32}
set unit_size {0 6.54 1 6.455 2 6.415 3 6.365 4 6.36 5 6.37}
set unit_plate [expr {6.54 + 1.2}]
set rows_of {0 {0} 1 {1} 2 {2} 3 {3} 4 {4 5} 5 {6 7 8 9}}
set columns 8
set column_pitch 8.3
set row_pitch 11.0
set y_bank [expr {$y_feed_top + 4.0}]

# Make each bank device one gate region where it can be, because Magic
# writes every finger as a device of its own. Turn the switch fingers across
# the spine, so that a 40 um finger fits one bank row. Against the unit
# fingers of the schematic, the switches conduct about 12 % more and the
# single pull-ups about 28 % less.
foreach bit {0 1 2 3 4 5} {
    set u [dict get $units $bit]
    set fingers [expr {max(1, $u / 8)}]
    set sw($bit) [make_device sg13_lv_nmos [concat [list w [expr {5.0 * $u / $fingers}] l 0.13 nf $fingers] $nmos {doverlap 0 diff_spacing 2.0}]]
    set pull_w [expr {0.15 * $u}]
    set extra [expr {$pull_w < 0.4 ? $narrow : {}}]
    set down($bit) [make_device sg13_lv_nmos [concat [list w $pull_w l 0.13 nf 1] $nmos $extra]]
    set up($bit) [make_device sg13_lv_pmos [concat [list w $pull_w l 4 nf 1] $nmos $extra]]
}

# Place a cell turned a quarter left, so that its top gate contacts face -x,
# and return its strips in the turned frame
proc place_turned {cell x y} {
    global devices
    box values 0 0 0 0
    getcell $cell 270 child 0 0 parent [snap $x] [snap $y]
    set g $devices($cell)
    set x [snap $x]; set y [snap $y]
    lassign [dict get $g bbox] a b c d
    return [dict create \
        D [shifted [dict get $g D] $y] S [shifted [dict get $g S] $y] \
        x1 [expr {$x - [dict get $g cy2]}] x2 [expr {$x - [dict get $g cy1]}] \
        gate [list [expr {$x - [dict get $g gy2]}] [expr {$y + [dict get $g gx1]}] \
                   [expr {$x - [dict get $g gy1]}] [expr {$y + [dict get $g gx2]}]] \
        bbox [list [expr {$x - $d}] [expr {$y + $a}] [expr {$x - $b}] [expr {$y + $c}]]]
}

proc turned_size {cell} {
    global devices
    lassign [dict get $devices($cell) bbox] a b c d
    return [list [expr {$d - $b}] [expr {$c - $a}] $a $b $d]
}

# Fix the spine columns by the widest cells
set half_switch 0
set down_width 0
set up_width 0
foreach bit {0 1 2 3 4 5} {
    set half_switch [expr {max($half_switch, [lindex [turned_size $sw($bit)] 0] / 2.0 + 0.9)}]
    set down_width [expr {max($down_width, [width_of $down($bit)])}]
    set up_width [expr {max($up_width, [width_of $up($bit)])}]
}
set x_down_edge [expr {$half_switch + 1.8}]
set x_up_edge [expr {$x_down_edge + $down_width + 2.2}]
set spine [expr {$x_up_edge + $up_width + 2.0}]
set x_vss_line [expr {$half_switch + 0.9}]
set x_vdd_line [expr {$spine - 0.7}]
set x_link [expr {$spine + 1.2}]

proc row_centre {row} {
    global y_bank row_pitch
    return [expr {$y_bank + ($row + 0.5) * $row_pitch}]
}

foreach bit {0 1 2 3 4 5} {
    set rows [dict get $rows_of $bit]
    set block_bottom [expr {$y_bank + [lindex $rows 0] * $row_pitch}]
    set block_top [expr {$y_bank + ([lindex $rows end] + 1) * $row_pitch}]
    set y_dev [expr {$block_bottom + 1.5}]
    set y_tap [expr {$block_bottom + 0.7}]

    # Place the switch across the axis and the pulls about it
    lassign [turned_size $sw($bit)] -> -> a b d
    set gs [place_turned $sw($bit) [expr {($b + $d) / 2.0}] [expr {$y_dev + 0.3 - $a}]]
    set gda [place_corner $down($bit) [expr {-$x_down_edge - [width_of $down($bit)]}] $y_dev]
    set gdb [place_corner $down($bit) $x_down_edge $y_dev]
    set gua [place_corner $up($bit) [expr {-$x_up_edge - [width_of $up($bit)]}] $y_dev]
    set gub [place_corner $up($bit) $x_up_edge $y_dev]
    set dev_top $y_dev
    foreach g [list $gs $gda $gdb $gua $gub] {
        set dev_top [expr {max($dev_top, [lindex [dict get $g bbox] 3])}]
    }
    # Put the x and y tracks at one height, each on its own side, and keep
    # the f track clear of them because that coupling does not scale with
    # the bit weight
    set y_x [expr {$dev_top + 1.0}]
    set y_y $y_x
    set y_f [expr {$y_x + 1.6}]
    if {$y_f > $block_top - 0.5} { error "bank bit $bit does not fit its rows" }

    # Draw wells and taps
    foreach sign {-1 1} g [list $gua $gub] {
        lassign [dict get $g bbox] a b c d
        set xa [expr {$sign < 0 ? -$spine + 0.2 : $a - 0.5}]
        set xb [expr {$sign < 0 ? $c + 0.5 : $spine - 0.2}]
        rect nwell $xa [expr {$block_bottom + 0.1}] $xb [expr {$d + 0.5}]
        ntap [expr {$xa + 0.5}] [expr {$xb - 0.5}] $y_tap
    }
    ptap [expr {-$x_up_edge + 1.2}] [expr {$x_up_edge - 1.2}] $y_tap

    # Take the lower end of every finger to x on the left and the upper end
    # to y on the right. Keep the fingers 2 um apart, because neighbouring
    # strips either shield each other (about 6 fF less to ground on one
    # side) or couple x to y by more than the unit share.
    set ends [lsort -real [concat [dict get $gs D] [dict get $gs S]]]
    set x_rows {}
    set y_rows {}
    foreach {lower upper} $ends { lappend x_rows $lower; lappend y_rows $upper }
    set x_d [expr {[lindex [dict get $gs gate] 0] - 0.7}]
    set x_s [expr {[dict get $gs x2] + 0.6}]
    foreach y $x_rows { hwire m2 $x_d [dict get $gs x2] $y 0.2 }
    foreach y $y_rows { hwire m2 [dict get $gs x1] $x_s $y 0.2 }
    vwire m2 $x_d [expr {[lindex $x_rows 0] - 0.1}] [expr {$y_x + 0.15}] 0.2
    via via2 $x_d $y_x
    vwire m2 $x_s [expr {[lindex $y_rows 0] - 0.1}] [expr {$y_y + 0.15}] 0.2
    via via2 $x_s $y_y

    # Raise the switch gate column on metal1
    lassign [dict get $gs gate] g1 g2 g3 g4
    set x_g [expr {($g1 + $g3) / 2.0}]
    set y_gv [expr {[lindex [dict get $gs bbox] 3] + 0.4}]
    rect m1 $g1 $g2 $g3 [expr {$y_gv + 0.1}]
    via via1 $x_g $y_gv
    vwire m2 $x_g $y_gv [expr {$y_f + 0.15}] 0.2
    via via2 $x_g $y_f
    set risers [list $x_g]

    # Wire the pulls
    foreach g [list $gda $gdb $gua $gub] {
        if {[dict get $g cy2] - [dict get $g cy1] < 0.3} { grow_pads $g }
    }
    strips_up $gda D $y_x
    strips_up $gua D $y_x
    strips_up $gdb D $y_y
    strips_up $gub D $y_y
    strips_down $gda S $y_tap
    strips_down $gdb S $y_tap
    strips_down $gua S $y_tap
    strips_down $gub S $y_tap

    # Raise the pull gates beside their sources, away from the floating nets
    foreach g [list $gda $gua $gdb $gub] {
        set xr [expr {[rightmost $g] + 0.55}]
        gate_riser $g $xr $y_f
        lappend risers $xr
    }

    # Draw the block tracks
    hwire m3 [expr {-$x_link - 0.3}] [expr {$x_d + 0.15}] $y_x 0.3
    hwire m3 [expr {$x_s - 0.15}] [expr {$x_link + 0.3}] $y_y 0.3
    set f_x [expr {-$half_switch + 1.6 + $bit * 0.9}]
    hwire m3 [expr {[tcl::mathfunc::min {*}$risers] - 0.15}] [expr {[tcl::mathfunc::max {*}$risers] + 0.15}] $y_f 0.3
    set f_line($bit) [list $f_x $y_f]

    # Tie the taps to the supply lines
    foreach sign {-1 1} {
        stack [expr {$sign * $x_vss_line}] $y_tap m1 m4
        stack [expr {$sign * $x_vdd_line}] $y_tap m1 m4
    }

    # Place the unit capacitors, p left and n right, chained by rows
    set size [dict get $unit_size $bit]
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    load tank_core
    set plate [expr {$size + 1.2}]
    set left_units [dict get $units $bit]
    set y_links {}
    foreach row $rows {
        set yc [row_centre $row]
        set count [expr {min($left_units, $columns)}]
        set left_units [expr {$left_units - $count}]
        for {set c 0} {$c < $count} {incr c} {
            set offset [expr {$spine + 2.0 + $plate / 2.0 + $c * $column_pitch}]
            foreach sign {-1 1} {
                box values 0 0 0 0
                getcell $cap child 0 0 parent [snap [expr {$sign * $offset}]] [snap $yc]
            }
        }
        set outer [expr {$spine + 2.0 + ($count - 1) * $column_pitch + $plate / 2.0}]
        foreach sign {-1 1} {
            hwire m5 [expr {$sign * ($spine + 0.6)}] [expr {$sign * $outer}] $yc 1.0
            via via4 [expr {$sign * $x_link}] $yc
        }
        lappend y_links $yc
    }
    foreach sign {-1 1} y_track [list $y_x $y_y] {
        set ys [concat $y_links [list $y_track]]
        vwire m4 [expr {$sign * $x_link}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] 0.5
        via via3 [expr {$sign * $x_link}] $y_track
    }
    puts "tank_core: bank bit $bit drawn"
}
set y_bank_top [expr {$y_bank + 10 * $row_pitch}]

# Run the supply lines down the spine
foreach sign {-1 1} {
    vwire m4 [expr {$sign * $x_vss_line}] [expr {$y_vss_q - 0.2}] [expr {$y_bank_top - 10.4}] 0.4
    via via3 [expr {$sign * $x_vss_line}] $y_vss_q
    vwire m4 [expr {$sign * $x_vdd_line}] [expr {$y_vdd_q - 0.2}] [expr {$y_bank_top - 10.4}] 0.4
    via via3 [expr {$sign * $x_vdd_line}] $y_vdd_q
}

# Place the fixed halves on a common centroid, XCF1 (top plate tp) on the
# p side and XCF2 (top plate tn) on the n side
set fixed [magic::gencell_makecell sg13g2::cap_cmim w 34.7 l 34.7]
load tank_core
set fixed_plate 35.9
set y_fixed [expr {$y_bank_top + 4.0}]
set x_fixed [expr {$spine + 2.0 + $fixed_plate / 2.0}]
set y_fixed_c [expr {$y_fixed + $fixed_plate / 2.0}]
foreach sign {-1 1} {
    box values 0 0 0 0
    getcell $fixed child 0 0 parent [snap [expr {$sign * $x_fixed}]] [snap $y_fixed_c]
}
set x_far [expr {$x_fixed + $fixed_plate / 2.0}]
set x_near [expr {$spine + 2.0}]

# Lead the XCF2 bottom plate (tp) below both halves to the far p end
set y_lead_low [expr {$y_fixed - 1.6}]
rect m5 [expr {$x_far - 2.0}] [expr {$y_lead_low - 1.0}] $x_far $y_fixed
hwire m5 [expr {-$x_far}] $x_far $y_lead_low 2.0
via via5 [expr {-$x_far + 1.5}] $y_lead_low 0.8
rect m6 [expr {-$x_far + 0.3}] [expr {$y_lead_low - 0.9}] [expr {-$x_far + 2.7}] [expr {$y_fixed + 1.0}]

# Lead the XCF1 bottom plate (tn) above both halves to the far n end
set y_lead_high [expr {$y_fixed + $fixed_plate + 1.6}]
rect m5 [expr {-$x_far}] [expr {$y_fixed + $fixed_plate}] [expr {-$x_far + 2.0}] [expr {$y_lead_high + 1.0}]
hwire m5 [expr {-$x_far}] $x_far $y_lead_high 2.0
via via5 [expr {$x_far - 1.5}] $y_lead_high 0.8
rect m6 [expr {$x_far - 2.7}] [expr {$y_fixed + $fixed_plate - 1.0}] [expr {$x_far - 0.3}] [expr {$y_lead_high + 0.9}]
set y_top [expr {$y_lead_high + 3.0}]

# Strap each unit column on TopMetal1 from the feed bar
set strip [expr {$unit_plate - 2.2}]
for {set c 0} {$c < $columns} {incr c} {
    set offset [expr {$spine + 2.0 + $unit_plate / 2.0 + $c * $column_pitch}]
    set y_end [expr {$offset + $strip / 2.0 < $x_far ? $y_fixed + 1.0 : $y_bank_top - 2.0}]
    foreach sign {-1 1} {
        rect m6 [expr {$sign * ($offset - $strip / 2.0)}] [expr {$y_feed_top - 0.5}] \
            [expr {$sign * ($offset + $strip / 2.0)}] $y_end
    }
}

# Draw the feed bars
# End the bars at the bank edge, where the coil leads come in
set x_edge [expr {$spine + 2.0 + $columns * $column_pitch + 1.0}]
foreach sign {-1 1} {
    rect m6 [expr {$sign * $feed_gap}] $y_feed [expr {$sign * $x_edge}] $y_feed_top
}

# Run the f lines to the top edge
foreach bit {0 1 2 3 4 5} {
    lassign $f_line($bit) xf yf
    vwire m4 $xf [expr {$yf - 0.25}] $y_top 0.4
    via via3 $xf $yf
}

puts "tank_core: bank drawn"

# Label the ports

set index 1
port_label tp m6 [expr {-$x_edge}] $y_feed [expr {-$x_edge + 2.0}] $y_feed_top $index
incr index
port_label tn m6 [expr {$x_edge - 2.0}] $y_feed $x_edge $y_feed_top $index
incr index
port_label vtail m3 $x_left [expr {$y_vtail - 0.15}] [expr {$x_left + 0.6}] [expr {$y_vtail + 0.15}] $index
incr index
foreach bit {0 1 2 3 4 5} {
    port_label q$bit m3 $x_left [expr {$y_q($bit) - 0.15}] [expr {$x_left + 0.6}] [expr {$y_q($bit) + 0.15}] $index
    incr index
}
foreach bit {0 1 2 3 4 5} {
    set xf [lindex $f_line($bit) 0]
    port_label f$bit m4 [expr {$xf - 0.2}] [expr {$y_top - 0.6}] [expr {$xf + 0.2}] $y_top $index
    incr index
}
port_label vdd m3 $x_left [expr {$y_vdd_q - 0.15}] [expr {$x_left + 0.6}] [expr {$y_vdd_q + 0.15}] $index
incr index
port_label vss m1 $x_left [expr {$y_vss - 0.15}] [expr {$x_left + 0.6}] [expr {$y_vss + 0.15}] $index

# Write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "tank_core: %.2f um x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
save tank_core
gds write $gdsfile
puts "tank_core: wrote $gdsfile"
quit -noprompt
