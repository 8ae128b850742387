# LNA core layout

# Read the device sizes from cells/lna_core.spice, so that a size change there is the only edit
set schematic [file join [file dirname [file normalize [info script]]] .. cells lna_core.spice]
proc read_sizes {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sizes [dict create]
    foreach line [split [string map [list "\n+" " "] $text] "\n"] {
        set line [string trim $line]
        if {![regexp -nocase {^x\S+} $line name]} {continue}
        set values [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set values [string tolower $key] $value
        }
        dict set sizes [string tolower $name] $values
    }
    return $sizes
}
set sizes [read_sizes $schematic]

proc param {device key} {
    global sizes schematic
    if {![dict exists $sizes $device $key]} {
        error "lna_core: $schematic gives no $key for $device"
    }
    return [dict get $sizes $device $key]
}

# Count the parallel bars of a resistor copy (xrs_ms1, xrs_ms2, ... or xrm_ms alone)
# and check that they are equal
proc bars {prefix} {
    global sizes
    set names [lsort [lsearch -all -inline -regexp [dict keys $sizes] "^${prefix}\\d*\$"]]
    if {![llength $names]} {
        error "lna_core: no $prefix in the schematic"
    }
    set first [lindex $names 0]
    foreach name $names {
        if {[param $name w] != [param $first w] || [param $name l] != [param $first l]} {
            error "lna_core: $name differs from $first"
        }
    }
    return [list [llength $names] [param $first w] [param $first l]]
}

# Check that the replica repeats the slice, since one set of sizes draws both
foreach name [dict keys $sizes] {
    if {![regexp {^x(m|rs_m|rm_m)s(c?\d*)$} $name]} {continue}
    set replica [regsub {s(c?\d*)$} $name {r\1}]
    foreach key {w l nf} {
        if {[dict exists $sizes $name $key] && [param $name $key] != [param $replica $key]} {
            error "lna_core: $replica differs from $name in $key"
        }
    }
}
foreach prefix {xrs_m xrm_m} {
    if {[bars ${prefix}s] ne [bars ${prefix}r]} {
        error "lna_core: the bars of ${prefix}r differ from ${prefix}s"
    }
}

# Device sizes, w per finger
set m1_fingers [param xm1 nf]
set m1_w [expr {double([param xm1 w]) / $m1_fingers}]
set m1_l [param xm1 l]
set m2_fingers [param xm2 nf]
set m2_w [expr {double([param xm2 w]) / $m2_fingers}]
set m2_l [param xm2 l]
set slice_fingers [param xms nf]
set cascode_fingers [param xmsc nf]
lassign [bars xrs_ms] rls_count rls_w rls_l
lassign [bars xrm_ms] rlm_count rlm_w rlm_l
if {abs(double([param xms w]) / $slice_fingers - $m1_w) > 1e-6 || [param xms l] != $m1_l
    || abs(double([param xmsc w]) / $cascode_fingers - $m2_w) > 1e-6 || [param xmsc l] != $m2_l} {
    error "lna_core: the slice fingers are not fingers of M1 and M2"
}

# Every device is split in halves on both sides of the centre
if {$m1_fingers % 2 || $m2_fingers % 2 || $slice_fingers % 2 || $cascode_fingers % 2} {
    error "lna_core: a device of the core has an odd finger count"
}
puts "lna_core: M1 $m1_fingers x $m1_w/$m1_l, M2 $m2_fingers x $m2_w/$m2_l, slice $slice_fingers + $cascode_fingers fingers"
puts "lna_core: 25 R_Ls as $rls_count x $rls_w/$rls_l, 25 R_LM as $rlm_count x $rlm_w/$rlm_l"

# Spacing between device cells, rows and the ring
set cell_gap 2.0
# an end dummy's inner stripe sits 0.56 um from the outer stripe: 0.145 um of diffusion
# beyond each stripe and the 0.27 um diffusion space
set dummy_gap 0.56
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

# Lay out one row of device cells around x = 0
# Each segment is {name fingers source drain end}, end being left or right for an end
# dummy there, mirror for a cell whose first stripe is its drain, or none.
# An end dummy is a single finger on its own diffusion beside the outer source stripe,
# with every terminal on VSS. Sharing the source diffusion would put its drain, gate and
# source on S1 or S2, and the extraction then books that whole node on the dummy again.
proc build_row {segments w l y pitch pad_sides} {
    global cell_gap dummy_gap stripe gate end_dummy
    set widths {}
    set ends 0
    foreach segment $segments {
        lappend widths [expr {[lindex $segment 1] * $pitch}]
        if {[lindex $segment 4] in {left right}} {incr ends}
    }
    set x [expr {-([tcl::mathop::+ {*}$widths] + ([llength $widths] - 1) * $cell_gap + $ends * ($dummy_gap + $pitch)) / 2}]
    set index 0
    foreach segment $segments {
        lassign $segment name fingers source drain dummy
        set width [lindex $widths $index]
        if {$dummy eq "left"} {
            set x [expr {$x + $dummy_gap + $pitch}]
        }
        set origin [expr {$x + $width / 2}]
        set params [list w $w l $l nf $fingers guard 0]
        set dummy_params [list w $w l $l nf 1 guard 0]
        set y_origin $y
        if {$pad_sides eq "top"} {
            lappend params botc 0
            lappend dummy_params botc 0
            set y_origin [expr {$y + 0.155}]
        }
        place sky130_fd_pr__nfet_01v8 $params $origin $y_origin $name

        # stripe nets, the outer stripe beside a dummy being the source
        for {set k 0} {$k <= $fingers} {incr k} {
            switch $dummy {
                right {set odd [expr {($fingers - $k) % 2}]}
                mirror {set odd [expr {($k + 1) % 2}]}
                default {set odd [expr {$k % 2}]}
            }
            set net [expr {$odd ? $drain : $source}]
            set stripe($name,$k) [list [expr {$origin + ($k - $fingers / 2.0) * $pitch}] $net]
        }
        for {set k 0} {$k < $fingers} {incr k} {
            if {$pad_sides eq "top"} {
                set side top
            } else {
                set side [expr {$k % 2 ? "top" : "bottom"}]
            }
            set gate($name,$k) [list [expr {$origin + ($k - ($fingers - 1) / 2.0) * $pitch}] $side 1]
        }
        set stripe($name,count) $fingers

        # end dummy, one diffusion space beyond the outer stripe
        if {$dummy in {left right}} {
            set sign [expr {$dummy eq "left" ? -1 : 1}]
            set outer [expr {$origin + $sign * $width / 2}]
            set dummy_x [expr {$outer + $sign * ($dummy_gap + $pitch / 2)}]
            place sky130_fd_pr__nfet_01v8 $dummy_params $dummy_x $y_origin [string map {XM XD} $name]
            set end_dummy($name) [list $dummy_x $sign $pitch]
        }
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

# Join an end dummy's stripes and gate pads on m1 over the pad rows
proc tie_dummy {name y w sides} {
    global end_dummy
    lassign $end_dummy($name) xd sign pitch
    set xs [list [expr {$xd - $pitch / 2}] [expr {$xd + $pitch / 2}]]
    foreach side $sides {
        set s [expr {$side eq "top" ? 1 : -1}]
        set inner [expr {$y + $s * ($w / 2 - 0.05)}]
        set near [expr {$y + $s * ($w / 2 + 0.16)}]
        set far [expr {$y + $s * ($w / 2 + 0.39)}]
        foreach x $xs {
            rect m1 [expr {$x - 0.115}] [expr {min($inner, $far)}] [expr {$x + 0.115}] [expr {max($inner, $far)}]
        }
        rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {min($near, $far)}] [expr {[lindex $xs 1] + 0.115}] [expr {max($near, $far)}]
    }
}

# Run an end dummy's outer stripe out to the VSS ring at row height
proc dummy_to_ring {name y ring_x} {
    global end_dummy
    lassign $end_dummy($name) xd sign pitch
    set outer [expr {$xd + $sign * $pitch / 2}]
    rect m1 [expr {min($outer - 0.115, $ring_x)}] [expr {$y - 0.25}] [expr {max($outer + 0.115, $ring_x)}] [expr {$y + 0.25}]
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

# Part of a track over its outermost stripe on one side, for a riser that keeps
# clear of the other side's resistor group
proc track_end {name net side} {
    global stripe track
    lassign $track($name,$net) - y0 - y1
    set xs {}
    for {set k 0} {$k <= $stripe($name,count)} {incr k} {
        lassign $stripe($name,$k) x stripe_net
        if {$stripe_net eq $net} {lappend xs $x}
    }
    set x [expr {$side eq "right" ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
    return [list [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1]
}

# Join the two halves of a split device by an m3 bar at y0..y1 beyond the row,
# with an m2 riser from the track of each half
proc join_halves {left right y0 y1} {
    set xs {}
    foreach track_box [list $left $right] {
        lassign $track_box tx0 ty0 tx1 ty1
        set ex0 [expr {min($tx0, ($tx0 + $tx1) / 2 - 0.2)}]
        set ex1 [expr {max($tx1, ($tx0 + $tx1) / 2 + 0.2)}]
        rect m2 $ex0 [expr {min($ty0, $y0)}] $ex1 [expr {max($ty1, $y1)}]
        via via2 [expr {$ex0 + 0.05}] [expr {$y0 + 0.1}] [expr {$ex1 - 0.05}] [expr {$y1 - 0.1}]
        lappend xs $ex0 $ex1
    }
    rect m3 [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] $y1
    return [list [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] $y1]
}

# Draw a row of two device halves around the copies, with its tracks, end
# dummies and the m3 join of the halves; devices are {name fingers source drain end}
proc draw_row {devices w l y pitch gate_sides} {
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
    set sides [expr {$gate_sides eq "top" ? "top" : "top bottom"}]
    tie_dummy $first $y $w $sides
    tie_dummy $last $y $w $sides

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

# Draw the input row on one centroid: M1 halves at the ends, the slice halves
# beside them and the replica in the middle (M1 MS MR MR MS M1)
puts "lna_core: input row"
set y_a 0.0
set slice_half [expr {$slice_fingers / 2}]
set cascode_half [expr {$cascode_fingers / 2}]
draw_row [list \
    [list XM1A $half_a S1 D1 left] \
    [list XMSA $slice_half ms_s ms_d none] \
    [list XMR $slice_fingers mr_s mr_d none] \
    [list XMSB $slice_half ms_s ms_d mirror] \
    [list XM1B [expr {$m1_fingers - $half_a}] S1 D1 right]] \
    $m1_w $m1_l $y_a $pitch_a top

# Strap the input row gates
set pad_low_a [expr {$y_a + $m1_w / 2 + 0.16}]
set strap_a [list $pad_low_a [expr {$pad_low_a + 0.53}]]
foreach name {XM1A XMSA XMR XMSB XM1B} {
    set strap_span($name) [pad_span $name top $pad_a]
    rect m1 [lindex $strap_span($name) 0] [lindex $strap_a 0] [lindex $strap_span($name) 1] [lindex $strap_a 1]
}

# Give the replica strap an arm for VB, between the replica and the right slice half
set vb_x [expr {([lindex $stripe(XMR,$stripe(XMR,count)) 0] + [lindex $stripe(XMSB,0) 0]) / 2}]
set land_x 0.15
rect m1 [lindex $strap_span(XMR) 1] [lindex $strap_a 0] [expr {$vb_x + $land_x + 0.1}] [lindex $strap_a 1]

# Join the slice gates to the replica gate
rect m1 [lindex $strap_span(XMSA) 1] [lindex $strap_a 0] [lindex $strap_span(XMR) 0] [lindex $strap_a 1]
rect m1 [lindex $strap_span(XMR) 1] [lindex $strap_a 0] [lindex $strap_span(XMSB) 0] [lindex $strap_a 1]

# Bring G1 up to its m3 bus
set bus_g1 [list $pad_low_a [expr {$pad_low_a + 0.6}]]
foreach name {XM1A XM1B} {
    lassign $strap_span($name) x0 x1
    via via1 [expr {$x0 + 0.05}] [expr {$pad_low_a + 0.1}] [expr {$x1 - 0.05}] [expr {$pad_low_a + 0.43}]
    via via2 [expr {$x0 + 0.05}] [expr {$pad_low_a + 0.1}] [expr {$x1 - 0.05}] [expr {$pad_low_a + 0.43}]
}
rect m3 [lindex $strap_span(XM1A) 0] [lindex $bus_g1 0] [lindex $strap_span(XM1B) 1] [lindex $bus_g1 1]

# Join the slice halves: drains above the G1 bus, sources below the row
set y_a_bottom [expr {$y_a - $m1_w / 2 - 0.13}]
join_halves $track(XMSA,ms_d) $track(XMSB,ms_d) [expr {[lindex $bus_g1 1] + 0.4}] [expr {[lindex $bus_g1 1] + 0.9}]
join_halves $track(XMSA,ms_s) $track(XMSB,ms_s) [expr {$y_a_bottom - 0.9}] [expr {$y_a_bottom - 0.4}]

# Land VB on the arm and lift it to m4 above the drain bar of the slice
set vb_low [expr {[lindex $bus_g1 1] + 1.3}]
via via1 [expr {$vb_x - $land_x}] [expr {$pad_low_a + 0.1}] [expr {$vb_x + $land_x}] [expr {$pad_low_a + 0.43}]
rect m2 [expr {$vb_x - $land_x}] [expr {$pad_low_a + 0.05}] [expr {$vb_x + $land_x}] [expr {$vb_low + 0.45}]
via via2 [expr {$vb_x - $land_x}] [expr {$vb_low + 0.1}] [expr {$vb_x + $land_x}] [expr {$vb_low + 0.4}]
rect m3 [expr {$vb_x - 0.3}] $vb_low [expr {$vb_x + 0.3}] [expr {$vb_low + 1.1}]
via via3 [expr {$vb_x - 0.2}] [expr {$vb_low + 0.6}] [expr {$vb_x + 0.2}] [expr {$vb_low + 1.0}]

# Draw the middle-inductor copies above the input row
puts "lna_core: resistors"
set y_rlm [expr {[lindex $strap_a 1] + $res_clear}]
set rlm_slice [resistor_group XRM_MS $rlm_count $rlm_w $rlm_l -$res_gap -1 $y_rlm]
set rlm_replica [resistor_group XRM_MR $rlm_count $rlm_w $rlm_l $res_gap 1 $y_rlm]
set top_rlm [lindex $rlm_slice 5]

# Draw the source-inductor copies below the input row
set rls_height [expr {$rls_l - 0.16 + 4.2}]
set y_rls [expr {$y_a_bottom - $res_clear - $rls_height}]
set rls_slice [resistor_group XRS_MS $rls_count $rls_w $rls_l -$res_gap -1 $y_rls]
set rls_replica [resistor_group XRS_MR $rls_count $rls_w $rls_l $res_gap 1 $y_rls]

# Wire the left slice half and the replica to their resistors
escape $track(XMSA,ms_s) [lrange $rls_slice 4 5] {*}[lrange $rls_slice 0 1]
escape [track_end XMR mr_s right] [lrange $rls_replica 4 5] {*}[lrange $rls_replica 0 1]
escape $track(XMSA,ms_d) [lrange $rlm_slice 2 3] {*}[lrange $rlm_slice 0 1]
escape [track_end XMR mr_d right] [lrange $rlm_replica 2 3] {*}[lrange $rlm_replica 0 1]

# Draw the cascode row in the same order: M2 halves, the slice cascode halves
# and the replica cascode in the middle
puts "lna_core: cascode row"
set y_b [expr {$top_rlm + 0.06 + $res_clear + $m2_w / 2 + 0.44}]
draw_row [list \
    [list XM2A $half_b S2 D2 left] \
    [list XMSCA $cascode_half msc_s SLICE none] \
    [list XMRC $cascode_fingers mrc_s VB none] \
    [list XMSCB $cascode_half msc_s SLICE mirror] \
    [list XM2B [expr {$m2_fingers - $half_b}] S2 D2 right]] \
    $m2_w $m2_l $y_b $pitch_b both

# Strap VCAS above and below the cascode row, joined by m2 at both ends
set cascodes {XM2A XMSCA XMRC XMSCB XM2B}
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

# Join the sources of the slice cascode halves below the row, and wire the
# cascodes to the middle-inductor copies
set y_b_bottom [expr {$y_b - $m2_w / 2}]
join_halves $track(XMSCA,msc_s) $track(XMSCB,msc_s) [expr {$y_b_bottom - 1.2}] [expr {$y_b_bottom - 0.7}]
escape $track(XMSCA,msc_s) [lrange $rlm_slice 4 5] {*}[lrange $rlm_slice 0 1]
escape [track_end XMRC mrc_s right] [lrange $rlm_replica 4 5] {*}[lrange $rlm_replica 0 1]

# Join the slice cascode drains above the row into SLICE, clear of VB's via stack
set y_out [expr {[lindex $strap_top_b 1] + 0.4}]
set slice_bar [join_halves $track(XMSCA,SLICE) $track(XMSCB,SLICE) [expr {$y_out + 1.45}] [expr {$y_out + 1.95}]]

# Bring VB from the replica cascode drain over the cascode row to the replica gate on m4
lassign $track(XMRC,VB) vx0 vy0 vx1 vy1
set vbx0 [expr {min($vx0, ($vx0 + $vx1) / 2 - 0.2)}]
set vbx1 [expr {max($vx1, ($vx0 + $vx1) / 2 + 0.2)}]
rect m2 $vbx0 $vy0 $vbx1 [expr {$y_out + 0.4}]
rect m2 $vbx0 $y_out [expr {$vb_x + $land_x}] [expr {$y_out + 0.4}]
rect m2 [expr {$vb_x - $land_x}] $y_out [expr {$vb_x + $land_x}] [expr {$y_out + 0.7}]
via via2 [expr {$vb_x - $land_x}] [expr {$y_out + 0.05}] [expr {$vb_x + $land_x}] [expr {$y_out + 0.35}]
rect m3 [expr {$vb_x - 0.3}] [expr {$y_out - 0.05}] [expr {$vb_x + 0.3}] [expr {$y_out + 1.05}]
via via3 [expr {$vb_x - 0.2}] [expr {$y_out + 0.55}] [expr {$vb_x + 0.2}] [expr {$y_out + 0.95}]
rect m4 [expr {$vb_x - 0.3}] [expr {$vb_low + 0.5}] [expr {$vb_x + 0.3}] [expr {$y_out + 1.05}]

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
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub viagb 100 viagl 90 viagr 90}]

# Tie the end dummies to the ring
dummy_to_ring XM1A $y_a $bx0
dummy_to_ring XM1B $y_a $bx1
dummy_to_ring XM2A $y_b $bx0
dummy_to_ring XM2B $y_b $bx1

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
port_label VB m4 $vb_x [expr {$y_out + 0.5}]
port_label SLICE m3 [expr {([lindex $slice_bar 0] + [lindex $slice_bar 2]) / 2}] [expr {([lindex $slice_bar 1] + [lindex $slice_bar 3]) / 2}]
port_label VSS m1 $ring_x $by0

# Write the cell and its GDS
puts "lna_core: size [format %.2f [expr {$bx1 - $bx0}]] x [format %.2f [expr {$by1 - $by0}]] um"
select top cell
writeall force
gds write ../../gds/lna_core.gds
puts "lna_core: wrote build/gds/lna_core.gds"
quit -noprompt
