# LNA core layout

# Device sizes, as in cells/lna_core.spice
set m1_fingers 50
set m1_w 5
set m1_l 0.35
set m2_fingers 50
set m2_w 4
set m2_l 0.2
set rls_count 2
set rls_w 5.73
set rls_l 2.5
set rlm_count 1
set rlm_w 2.85
set rlm_l 4.46

# Spacing between device cells, rows and the ring
set cell_gap 2.0
set res_gap 0.5
set clear 1.0
set res_clear 1.5

# Treat sizes as real numbers, so that a width of 5 halves to 2.5
foreach size {m1_w m1_l m2_w m2_l rls_w rls_l rlm_w rlm_l} {
    set $size [expr {double([set $size])}]
}

drc off
crashbackups stop
locking disable
cd build/mag/lna_core
file delete -force ../../gds/lna_core.gds
load lna_core
catch {cellname delete (UNNAMED)}
box 0 0 0 0

# Geometry helpers
proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via {type x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::${type}_draw
}

proc place {generator params x y name} {
    set cell [magic::gencell_makecell sky130::$generator {*}$params]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc port_label {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

set slice_fingers [expr {$m1_fingers / 25}]
set cascode_fingers [expr {$m2_fingers / 25}]

# Lay out one row of device cells around x = 0
# Each segment is {name fingers source drain dummy}, dummy being left, right or none.
# A dummy is the outer finger of an end cell, with its gate tied to its source stripe.
proc build_row {segments w l y pitch pad_sides} {
    global cell_gap stripe gate
    set widths {}
    foreach segment $segments {
        lappend widths [expr {[lindex $segment 1] * $pitch}]
    }
    set x [expr {-$cell_gap / 2 - [lindex $widths 1] - $cell_gap - [lindex $widths 0]}]
    set index 0
    foreach segment $segments {
        lassign $segment name fingers source drain dummy
        set width [lindex $widths $index]
        set origin [expr {$x + $width / 2}]
        set params [list w $w l $l nf $fingers guard 0]
        set y_origin $y
        if {$pad_sides eq "top"} {
            lappend params botc 0
            set y_origin [expr {$y + 0.155}]
        }
        place sky130_fd_pr__nfet_01v8 $params $origin $y_origin $name

        # stripe nets
        for {set k 0} {$k <= $fingers} {incr k} {
            switch $dummy {
                left {set odd [expr {$k == 0 ? 0 : ($k - 1) % 2}]}
                right {set odd [expr {$k == $fingers ? 0 : ($fingers - 1 - $k) % 2}]}
                default {set odd [expr {$k % 2}]}
            }
            set net [expr {$odd ? $drain : $source}]
            set stripe($name,$k) [list [expr {$origin + ($k - $fingers / 2.0) * $pitch}] $net]
        }
        for {set k 0} {$k < $fingers} {incr k} {
            set active [expr {!(($dummy eq "left" && $k == 0) || ($dummy eq "right" && $k == $fingers - 1))}]
            if {$pad_sides eq "top"} {
                set side top
            } else {
                set side [expr {$k % 2 ? "top" : "bottom"}]
            }
            set gate($name,$k) [list [expr {$origin + ($k - ($fingers - 1) / 2.0) * $pitch}] $side $active]
        }
        set stripe($name,count) $fingers
        set x [expr {$x + $width + $cell_gap}]
        incr index
    }
}

# Draw via1 columns and the m2 track of one net of a cell
proc draw_track {name net y0 y1} {
    global stripe track
    set xs {}
    set previous ""
    for {set k 0} {$k <= $stripe($name,count)} {incr k} {
        lassign $stripe($name,$k) x stripe_net
        if {$stripe_net eq $net} {
            via via1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
            # fill m1 between neighbouring stripes of one net, too close for two via landings
            if {$previous eq $net} {
                rect m1 [expr {[lindex $xs end] + 0.1}] [expr {$y0 + 0.05}] [expr {$x - 0.1}] [expr {$y1 - 0.05}]
            }
            lappend xs $x
        }
        set previous $stripe_net
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    rect m2 $x0 $y0 $x1 $y1
    set track($name,$net) [list $x0 $y0 $x1 $y1]
}

# Tie a dummy finger's gate pad to its outer stripe
proc tie_dummy {name finger k y w pad_width} {
    global stripe gate
    set xs [lindex $stripe($name,$k) 0]
    lassign $gate($name,$finger) xg side
    set sign [expr {$side eq "top" ? 1 : -1}]
    set inner [expr {$y + $sign * ($w / 2 - 0.05)}]
    set near [expr {$y + $sign * ($w / 2 + 0.16)}]
    set far [expr {$y + $sign * ($w / 2 + 0.39)}]
    rect m1 [expr {$xs - 0.115}] [expr {min($inner, $far)}] [expr {$xs + 0.115}] [expr {max($inner, $far)}]
    set left [expr {min($xs - 0.115, $xg - $pad_width / 2)}]
    set right [expr {max($xs + 0.115, $xg + $pad_width / 2)}]
    rect m1 $left [expr {min($near, $far)}] $right [expr {max($near, $far)}]
}

# Extent of the active gate pads of some cells on one side
proc pad_span {names side pad_width} {
    global gate stripe
    set xs {}
    foreach name $names {
        for {set k 0} {$k < $stripe($name,count)} {incr k} {
            lassign $gate($name,$k) xg pad_side active
            if {$active && $pad_side eq $side} {lappend xs $xg}
        }
    }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - $pad_width / 2}] [expr {[tcl::mathfunc::max {*}$xs] + $pad_width / 2}]]
}

# Draw a resistor group: count bars side by side, heads joined on m1
proc resistor_group {name count w l x_edge direction y_bottom} {
    set fixed {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    set generator sky130_fd_pr__res_high_po_5p73
    set params [list w $w l $l nx $count guard 0]
    foreach {width suffix} $fixed {
        if {abs($w - $width) < 0.001} {
            set generator sky130_fd_pr__res_high_po_$suffix
            set params [list l $l nx $count guard 0]
        }
    }
    set group_width [expr {$count * ($w + 0.48) - 0.48}]
    set half_length [expr {($l - 0.16) / 2}]
    set y [expr {$y_bottom + $half_length + 2.1}]
    set x [expr {$x_edge + $direction * $group_width / 2}]
    place $generator $params $x $y $name
    set x0 [expr {$x - $group_width / 2 + 0.02}]
    set x1 [expr {$x + $group_width / 2 - 0.02}]
    rect m1 $x0 [expr {$y + $half_length + 0.1}] $x1 [expr {$y + $half_length + 2.0}]
    rect m1 $x0 [expr {$y - $half_length - 2.0}] $x1 [expr {$y - $half_length - 0.1}]
    return [list $x0 $x1 [expr {$y - $half_length - 2.0}] [expr {$y - $half_length - 0.1}] \
        [expr {$y + $half_length + 0.1}] [expr {$y + $half_length + 2.0}]]
}

# Run an m2 escape from a track to a resistor head and drop a via1 on the head
proc escape {track_box head x_lo x_hi} {
    lassign $track_box tx0 ty0 tx1 ty1
    lassign $head hy0 hy1
    set ex0 [expr {min($tx0, ($tx0 + $tx1) / 2 - 0.2)}]
    set ex1 [expr {max($tx1, ($tx0 + $tx1) / 2 + 0.2)}]
    set vx0 [expr {max($ex0, $x_lo) + 0.05}]
    set vx1 [expr {min($ex1, $x_hi) - 0.05}]
    if {$vx1 - $vx0 < 0.26} {
        rect m1 [expr {min($ex0, $x_lo)}] $hy0 [expr {max($ex1, $x_hi)}] $hy1
        set vx0 [expr {$ex0 + 0.05}]
        set vx1 [expr {$ex1 - 0.05}]
    }
    rect m2 $ex0 [expr {min($ty0, $hy0)}] $ex1 [expr {max($ty1, $hy1)}]
    via via1 $vx0 [expr {$hy0 + 0.2}] $vx1 [expr {$hy1 - 0.2}]
}

# Draw a row of two device halves around the copies, with its tracks, end
# dummies and the m3 join of the halves; devices are {name fingers source drain side}
proc draw_row {devices w l y pitch pad gate_sides} {
    global stripe track
    build_row $devices $w $l $y $pitch $gate_sides
    set low [list [expr {$y - $w / 2 + 0.1}] [expr {$y - 0.2}]]
    set high [list [expr {$y + 0.2}] [expr {$y + $w / 2 - 0.2}]]
    foreach device $devices {
        lassign $device name - source drain
        draw_track $name $source {*}$low
        draw_track $name $drain {*}$high
    }
    set first [lindex $devices 0 0]
    set last [lindex $devices end 0]
    tie_dummy $first 0 0 $y $w $pad
    tie_dummy $last [expr {$stripe($last,count) - 1}] $stripe($last,count) $y $w $pad

    lassign [lindex $devices 0] - - source drain
    foreach {net span} [list $source $low $drain $high] {
        lassign $span y0 y1
        foreach name [list $first $last] {
            lassign $track($name,$net) x0 - x1
            via via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.1}] [expr {$x1 - 0.05}] [expr {$y1 - 0.1}]
        }
        rect m3 [lindex $track($first,$net) 0] $y0 [lindex $track($last,$net) 2] $y1
    }
}

set pitch_a [expr {max($m1_l, 0.185) + 0.29}]
set pitch_b [expr {max($m2_l, 0.185) + 0.29}]
set pad_a [expr {$m1_l >= 0.33 ? $m1_l - 0.04 : 0.29}]
set pad_b [expr {$m2_l >= 0.33 ? $m2_l - 0.04 : 0.29}]
set half_a [expr {$m1_fingers / 2}]
set half_b [expr {$m2_fingers / 2}]

# Draw the input row: M1 halves around the slice and the replica
puts "lna_core: input row"
set y_a 0.0
draw_row [list \
    [list XM1A [expr {$half_a + 1}] S1 D1 left] \
    [list XMS $slice_fingers ms_s ms_d none] \
    [list XMR $slice_fingers mr_s mr_d none] \
    [list XM1B [expr {$m1_fingers - $half_a + 1}] S1 D1 right]] \
    $m1_w $m1_l $y_a $pitch_a $pad_a top

# Strap the input row gates
set pad_low_a [expr {$y_a + $m1_w / 2 + 0.16}]
set strap_a [list $pad_low_a [expr {$pad_low_a + 0.53}]]
foreach name {XM1A XMS XMR XM1B} {
    set strap_span($name) [pad_span $name top $pad_a]
    rect m1 [lindex $strap_span($name) 0] [lindex $strap_a 0] [lindex $strap_span($name) 1] [lindex $strap_a 1]
}
set land_x 0.15
rect m1 [expr {-$land_x - 0.1}] [lindex $strap_a 0] [lindex $strap_span(XMR) 0] [lindex $strap_a 1]

# Join the slice gate to the replica gate
rect m1 [lindex $strap_span(XMS) 1] [lindex $strap_a 0] [lindex $strap_span(XMR) 0] [lindex $strap_a 1]

# Bring G1 up to its m3 bus
set bus_g1 [list $pad_low_a [expr {$pad_low_a + 0.6}]]
foreach name {XM1A XM1B} {
    lassign $strap_span($name) x0 x1
    via via1 [expr {$x0 + 0.05}] [expr {$pad_low_a + 0.1}] [expr {$x1 - 0.05}] [expr {$pad_low_a + 0.43}]
    via via2 [expr {$x0 + 0.05}] [expr {$pad_low_a + 0.1}] [expr {$x1 - 0.05}] [expr {$pad_low_a + 0.43}]
}
rect m3 [lindex $strap_span(XM1A) 0] [lindex $bus_g1 0] [lindex $strap_span(XM1B) 1] [lindex $bus_g1 1]

# Land VB on the replica strap and lift it to m4
set vb_low [expr {[lindex $bus_g1 1] + 0.4}]
via via1 -$land_x [expr {$pad_low_a + 0.1}] $land_x [expr {$pad_low_a + 0.43}]
rect m2 -$land_x [expr {$pad_low_a + 0.05}] $land_x [expr {$vb_low + 0.45}]
via via2 -$land_x [expr {$vb_low + 0.1}] $land_x [expr {$vb_low + 0.4}]
rect m3 -0.3 $vb_low 0.3 [expr {$vb_low + 1.1}]
via via3 -0.2 [expr {$vb_low + 0.6}] 0.2 [expr {$vb_low + 1.0}]

# Draw the middle-inductor copies above the input row
puts "lna_core: resistors"
set y_rlm [expr {[lindex $strap_a 1] + $res_clear}]
set rlm_slice [resistor_group XRM_MS $rlm_count $rlm_w $rlm_l -$res_gap -1 $y_rlm]
set rlm_replica [resistor_group XRM_MR $rlm_count $rlm_w $rlm_l $res_gap 1 $y_rlm]
set top_rlm [lindex $rlm_slice 5]

# Draw the source-inductor copies below the input row
set y_a_bottom [expr {$y_a - $m1_w / 2 - 0.13}]
set rls_height [expr {$rls_l - 0.16 + 4.2}]
set y_rls [expr {$y_a_bottom - $res_clear - $rls_height}]
set rls_slice [resistor_group XRS_MS $rls_count $rls_w $rls_l -$res_gap -1 $y_rls]
set rls_replica [resistor_group XRS_MR $rls_count $rls_w $rls_l $res_gap 1 $y_rls]

# Wire the slice and replica to their resistors
escape $track(XMS,ms_s) [lrange $rls_slice 4 5] {*}[lrange $rls_slice 0 1]
escape $track(XMR,mr_s) [lrange $rls_replica 4 5] {*}[lrange $rls_replica 0 1]
escape $track(XMS,ms_d) [lrange $rlm_slice 2 3] {*}[lrange $rlm_slice 0 1]
escape $track(XMR,mr_d) [lrange $rlm_replica 2 3] {*}[lrange $rlm_replica 0 1]

# Draw the cascode row: M2 halves around the slice and replica cascodes
puts "lna_core: cascode row"
set y_b [expr {$top_rlm + 0.06 + $res_clear + $m2_w / 2 + 0.44}]
draw_row [list \
    [list XM2A [expr {$half_b + 1}] S2 D2 left] \
    [list XMSC $cascode_fingers msc_s SLICE none] \
    [list XMRC $cascode_fingers mrc_s VB none] \
    [list XM2B [expr {$m2_fingers - $half_b + 1}] S2 D2 right]] \
    $m2_w $m2_l $y_b $pitch_b $pad_b both

# Strap VCAS above and below the cascode row, joined by m2 at both ends
set cascodes {XM2A XMSC XMRC XM2B}
set pad_top_b [expr {$y_b + $m2_w / 2 + 0.16}]
set pad_bottom_b [expr {$y_b - $m2_w / 2 - 0.16}]
set top_b [pad_span $cascodes top $pad_b]
set bottom_b [pad_span $cascodes bottom $pad_b]
set strap_top_b [list $pad_top_b [expr {$pad_top_b + 0.53}]]
set strap_bottom_b [list [expr {$pad_bottom_b - 0.53}] $pad_bottom_b]
rect m1 [lindex $top_b 0] [lindex $strap_top_b 0] [lindex $top_b 1] [lindex $strap_top_b 1]
rect m1 [lindex $bottom_b 0] [lindex $strap_bottom_b 0] [lindex $bottom_b 1] [lindex $strap_bottom_b 1]
set row_b_left [expr {[lindex $stripe(XM2A,0) 0] - 1.0}]
set row_b_right [expr {[lindex $stripe(XM2B,$stripe(XM2B,count)) 0] + 1.0}]
foreach {end bar_x0 bar_x1} [list 0 [expr {$row_b_left - 0.6}] $row_b_left 1 $row_b_right [expr {$row_b_right + 0.6}]] {
    foreach {span strap} [list $top_b $strap_top_b $bottom_b $strap_bottom_b] {
        set x [lindex $span $end]
        set vx0 [expr {$end ? $x - 0.4 : $x + 0.04}]
        set vx1 [expr {$vx0 + 0.36}]
        lassign $strap y0 y1
        via via1 $vx0 [expr {$y0 + 0.1}] $vx1 [expr {$y1 - 0.1}]
        rect m2 [expr {min($bar_x0, $vx0)}] [expr {$y0 + 0.05}] [expr {max($bar_x1, $vx1)}] [expr {$y1 - 0.05}]
    }
    rect m2 $bar_x0 [expr {[lindex $strap_bottom_b 0] + 0.05}] $bar_x1 [expr {[lindex $strap_top_b 1] - 0.05}]
}

# Wire the cascodes to the middle-inductor copies
escape $track(XMSC,msc_s) [lrange $rlm_slice 4 5] {*}[lrange $rlm_slice 0 1]
escape $track(XMRC,mrc_s) [lrange $rlm_replica 4 5] {*}[lrange $rlm_replica 0 1]

# Bring SLICE out above the cascode row
set y_out [expr {[lindex $strap_top_b 1] + 0.4}]
lassign $track(XMSC,SLICE) sx0 sy0 sx1 sy1
set slice_x0 [expr {min($sx0, ($sx0 + $sx1) / 2 - 0.2)}]
set slice_x1 [expr {max($sx1, ($sx0 + $sx1) / 2 + 0.2)}]
rect m2 $slice_x0 $sy0 $slice_x1 [expr {$y_out + 1.2}]

# Bring VB from the replica cascode drain over the cascode row to the replica gate on m4
lassign $track(XMRC,VB) vx0 vy0 vx1 vy1
set vbx0 [expr {min($vx0, ($vx0 + $vx1) / 2 - 0.2)}]
set vbx1 [expr {max($vx1, ($vx0 + $vx1) / 2 + 0.2)}]
rect m2 $vbx0 $vy0 $vbx1 [expr {$y_out + 0.4}]
rect m2 -$land_x $y_out $vbx1 [expr {$y_out + 0.4}]
rect m2 -$land_x $y_out $land_x [expr {$y_out + 0.7}]
via via2 -$land_x [expr {$y_out + 0.05}] $land_x [expr {$y_out + 0.35}]
rect m3 -0.3 [expr {$y_out - 0.05}] 0.3 [expr {$y_out + 1.05}]
via via3 -0.2 [expr {$y_out + 0.55}] 0.2 [expr {$y_out + 0.95}]
rect m4 -0.3 [expr {$vb_low + 0.5}] 0.3 [expr {$y_out + 1.05}]

# Find the ring's extent
puts "lna_core: guard ring"
select top cell
lassign [lmap value [select bbox] {magic::i2u $value}] bx0 by0 bx1 by1
select clear
set bx0 [expr {$bx0 - $clear}]
set by0 [expr {$by0 - $clear}]
set bx1 [expr {$bx1 + $clear}]
set by1 [expr {$by1 + $clear}]

# Tie the source-inductor copies to the ring
foreach group [list $rls_slice $rls_replica] {
    rect m1 [lindex $group 0] $by0 [lindex $group 1] [expr {[lindex $group 2] + 0.5}]
}

# Draw the p-tap ring on VSS
set ring_x [expr {($bx0 + $bx1) / 2}]
set ring_y [expr {($by0 + $by1) / 2}]
box [um $ring_x] [um $ring_y] [um $ring_x] [um $ring_y]
sky130::guard_ring [expr {$bx1 - $bx0}] [expr {$by1 - $by0}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub viagb 100}]

# Label the ports in the order of the subcircuit
lassign $track(XM1A,S1) s1x0 s1y0 s1x1 s1y1
lassign $track(XM1A,D1) d1x0 d1y0 d1x1 d1y1
lassign $track(XM2A,S2) s2x0 s2y0 s2x1 s2y1
lassign $track(XM2A,D2) d2x0 d2y0 d2x1 d2y1
port_label G1 m3 [expr {[lindex $strap_span(XM1A) 0] + 0.5}] [expr {[lindex $bus_g1 0] + 0.3}]
port_label S1 m3 [expr {$s1x0 + 0.5}] [expr {($s1y0 + $s1y1) / 2}]
port_label D1 m3 [expr {$d1x0 + 0.5}] [expr {($d1y0 + $d1y1) / 2}]
port_label S2 m3 [expr {$s2x0 + 0.5}] [expr {($s2y0 + $s2y1) / 2}]
port_label D2 m3 [expr {$d2x0 + 0.5}] [expr {($d2y0 + $d2y1) / 2}]
port_label VCAS m2 [expr {$row_b_left - 0.3}] $y_b
port_label VB m4 0 [expr {$y_out + 0.5}]
port_label SLICE m2 [expr {($slice_x0 + $slice_x1) / 2}] [expr {$y_out + 1.0}]
port_label VSS m1 $ring_x $by0

# Write the cell and its GDS
puts "lna_core: size [format %.2f [expr {$bx1 - $bx0}]] x [format %.2f [expr {$by1 - $by0}]] um"
select top cell
writeall force
gds write ../../gds/lna_core.gds
puts "lna_core: wrote build/gds/lna_core.gds"
quit -noprompt
