# Detector layout

# Shared drawing primitives, read before the script leaves the repository root
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Device sizes, equal to cells/detector.spice: w per finger, l and fingers for MOS;
# w, total l and series bars for resistors
set follower  {w 5 l 0.3 nf 1}
set sink_unit {w 5 l 0.6 nf 1}
set rtop      {w 0.35 l 40 bars 4}
set rov       {w 0.35 l 7 bars 2}
set rb        {w 0.35 l 54 bars 4}
set cfilter   {w 22 l 22}
set ccouple   {w 5.5 l 5.5}

# One row on one centroid: the follower in the middle, the sink's fingers beside it,
# the diode's fingers outside them and a shorted dummy at each end.
# Name, size, left stripe, right stripe, gate, riser side
set row_devices {
    dummy_l sink_unit VSS  VSS  VSS  l
    md_a    sink_unit nb   VSS  nb   l
    mn_a    sink_unit OUT  VSS  va   l
    mf      follower  OUT  VDDA gate l
    mn_b    sink_unit VSS  OUT  va   r
    md_b    sink_unit VSS  nb   nb   r
    dummy_r sink_unit VSS  VSS  VSS  r
}
# Resistors: size, first end, second end
set resistors {
    rtop DETB va
    rov  va   nb
    rb   DETB gate
}
set ports {IN OUT VDDA VSS DETB}

# MIMs: size, top plate, bottom plate
set mims {
    cfilter  OUT VSS
    ccouple  gate IN
}

# Wiring pitches (um)
set track_pitch 0.42
set gate_offset 0.42
set tile_gap 0.4
set trunk_pitch 0.7
set ring_margin 1.5
set mim_gap 3.0

start_cell detector

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# MOS geometry of a generator cell drawn with topc 1 botc 0 (measured on the kit's generator)
proc mos_half {size} {
    return [expr {[dict get $size nf] * [mos_pitch $size] / 2.0}]
}

# Left and right reach of a device from its centre, with the gate riser on one side
proc mos_reach {size side} {
    global gate_offset
    set half [mos_half $size]
    set riser [expr {$half + $gate_offset + 0.13}]
    set diff [expr {$half + 0.145}]
    if {$side eq "l"} {return [list $riser $diff]}
    return [list $diff $riser]
}

# Place one MOS with stripe bottoms at base; stripes and gate go down to the row's bus
proc place_mos {size x base stripe_nets gate side} {
    global gate_offset risers
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set cell [device_cell sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    place $cell $x [expr {$base + $w / 2.0 + 0.155}]

    set pitch [mos_pitch $size]
    set half [mos_half $size]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $stripe_nets $k]
        lappend risers [list [expr {$x - $half + $k * $pitch}] [expr {$base + 0.1}] $net]
    }

    # Gate strap over the pad, out to the riser
    set pad_y [expr {$base + $w + 0.275}]
    set pad_half [expr {max($l - 0.04, 0.29) / 2.0}]
    if {$side eq "l"} {
        set riser_x [expr {$x - $half - $gate_offset}]
        rect m1 [expr {$riser_x - 0.115}] [expr {$pad_y - 0.115}] [expr {$x + $pad_half}] [expr {$pad_y + 0.115}]
    } else {
        set riser_x [expr {$x + $half + $gate_offset}]
        rect m1 [expr {$x - $pad_half}] [expr {$pad_y - 0.115}] [expr {$riser_x + 0.115}] [expr {$pad_y + 0.115}]
    }
    lappend risers [list $riser_x [expr {$pad_y + 0.115}] $gate]
}

# Resistor bars in series, joined at alternate ends; both ends go down to the bus
proc resistor_width {size} {
    return [expr {[dict get $size bars] * ([dict get $size w] + 0.48)}]
}

proc place_resistor {size x base first second} {
    global risers
    set w [dict get $size w]
    set bars [dict get $size bars]
    if {$bars % 2} {error "detector: resistors are drawn with an even number of bars"}
    set bar_l [expr {[dict get $size l] / double($bars)}]
    set pitch [expr {$w + 0.48}]
    set cell [device_cell sky130_fd_pr__res_high_po_0p35 [list w $w l $bar_l nx $bars guard 0]]
    set centre [expr {$x + ($bars * $pitch - 0.48) / 2.0}]
    set head [expr {$bar_l / 2.0 + 2.05}]
    place $cell $centre [expr {$base + $head}]
    set head_half [expr {($w - 0.1) / 2.0}]
    set top [expr {$base + 2.0 * $head}]
    for {set k 0} {$k < $bars - 1} {incr k} {
        set left [expr {$x + $w / 2.0 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect m1 [expr {$left - $head_half}] [expr {$top - 0.6}] [expr {$left + $pitch + $head_half}] $top
        } else {
            rect m1 [expr {$left - $head_half}] $base [expr {$left + $pitch + $head_half}] [expr {$base + 0.6}]
        }
    }
    lappend risers [list [expr {$x + $w / 2.0}] [expr {$base + 0.1}] $first]
    lappend risers [list [expr {$x + $w / 2.0 + ($bars - 1) * $pitch}] [expr {$base + 0.1}] $second]
}

# Nets on the row's bus, VSS first
set bus_nets {VSS}
foreach {name size left right gate side} $row_devices {
    foreach net [list $left $right $gate] {
        if {[lsearch -exact $bus_nets $net] < 0} {lappend bus_nets $net}
    }
}
foreach {name first second} $resistors {
    foreach net [list $first $second] {
        if {[lsearch -exact $bus_nets $net] < 0} {lappend bus_nets $net}
    }
}

# Bus below, devices above
set tap_y 0.5
set base [expr {[llength $bus_nets] * $track_pitch + 1.3}]
set k 0
foreach net $bus_nets {
    set track_y($net) [expr {$base - 0.3 - 0.14 - $k * $track_pitch}]
    incr k
}
set risers {}

# Place the transistor row, then the resistors
set x 0.0
foreach {name size left right gate side} $row_devices {
    lassign [mos_reach [set $size] $side] to_left to_right
    set x [expr {$x + $to_left}]
    place_mos [set $size] $x $base [list $left $right] $gate $side
    set x [expr {$x + $to_right + $tile_gap}]
}
set x [expr {$x + 1.0}]
set row_top [expr {$base + [dict get $sink_unit w] + 0.5}]
foreach {name first second} $resistors {
    place_resistor [set $name] $x $base $first $second
    set x [expr {$x + [resistor_width [set $name]] + 1.0}]
    set row_top [expr {max($row_top, $base + [dict get [set $name] l] / [dict get [set $name] bars] + 4.1)}]
}
set row_right $x

# Trunks on metal 3 for the ports and the coupling capacitor's top plate
set trunk_nets [concat $ports {gate}]
set trunk_start [expr {$row_right + $ring_margin}]
set k 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$trunk_start + $k * $trunk_pitch}]
    set trunk_ys($net) {}
    incr k
}
set trunk_end [expr {$trunk_start + ($k - 1) * $trunk_pitch}]

# Risers, vias and tracks
foreach riser $risers {
    lassign $riser x top net
    set y $track_y($net)
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $top
    via1 $x $y
    lappend track_xs($net) $x
}
foreach net $bus_nets {
    if {[info exists trunk_x($net)]} {
        lappend track_xs($net) $trunk_x($net)
        via2 $trunk_x($net) $track_y($net)
        lappend trunk_ys($net) $track_y($net)
    }
    set xs [lsort -real $track_xs($net)]
    set y $track_y($net)
    rect m2 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.14}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.14}]
}

# MIMs right of the trunks, stacked from the top of the row down
# The top plate is reached by metal 4 from the left at its middle, the bottom plate
# through the generator's metal 4 strip at its right edge, from above.
set mim_left [expr {$trunk_end + $mim_gap}]
set y [expr {$row_top - 2.0}]
set mim_bottom $y
foreach {name top_net bottom_net} $mims {
    set w [dict get [set $name] w]
    set l [dict get [set $name] l]
    set centre_x [expr {$mim_left + $w / 2.0}]
    set strap_y $y
    set capm_top [expr {$y - 1.5}]
    set centre_y [expr {$capm_top - $l / 2.0}]
    place [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] $centre_x $centre_y
    set strip_x [expr {$centre_x + $w / 2.0 + 0.67}]

    # top plate
    via3 $trunk_x($top_net) $centre_y
    lappend trunk_ys($top_net) $centre_y
    rect m4 [expr {$trunk_x($top_net) - 0.2}] [expr {$centre_y - 0.2}] [expr {$mim_left + 0.5}] [expr {$centre_y + 0.2}]

    # bottom plate
    via3 $trunk_x($bottom_net) $strap_y
    lappend trunk_ys($bottom_net) $strap_y
    rect m4 [expr {$trunk_x($bottom_net) - 0.2}] [expr {$strap_y - 0.2}] [expr {$strip_x + 0.2}] [expr {$strap_y + 0.2}]
    rect m4 [expr {$strip_x - 0.2}] [expr {$capm_top - 0.5}] [expr {$strip_x + 0.2}] [expr {$strap_y + 0.2}]

    set y [expr {$capm_top - $l - $mim_gap}]
    set mim_bottom [expr {$capm_top - $l - 1.0}]
    set mim_right($name) [expr {$strip_x + 0.5}]
}

# Draw the trunks
foreach net $trunk_nets {
    set ys [lsort -real $trunk_ys($net)]
    set bottom [lindex $ys 0]
    set top [expr {max([lindex $ys end], $bottom + 1.0)}]
    rect m3 [expr {$trunk_x($net) - 0.165}] [expr {$bottom - 0.19}] [expr {$trunk_x($net) + 0.165}] [expr {$top + 0.19}]
}

# P-tap ring round everything, joined to the VSS track
set right 0.0
foreach name [array names mim_right] {set right [expr {max($right, $mim_right($name))}]}
set pring_left [expr {-$ring_margin}]
set pring_right [expr {$right + $ring_margin}]
set pring_bottom [expr {min(0.0, $mim_bottom) - $ring_margin}]
set pring_top [expr {$row_top + $ring_margin}]
box 0 0 0 0
box position [on_grid [expr {($pring_left + $pring_right) / 2.0}]]um [on_grid [expr {($pring_bottom + $pring_top) / 2.0}]]um
sky130::guard_ring [expr {$pring_right - $pring_left}] [expr {$pring_top - $pring_bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub viagl 100}]

# Tap strip under the bus, joined to the ring by local interconnect
rect psd $pring_left [expr {$tap_y - 0.085}] $row_right [expr {$tap_y + 0.085}]
rect psc [expr {$pring_left + 0.5}] [expr {$tap_y - 0.085}] [expr {$row_right - 0.5}] [expr {$tap_y + 0.085}]
rect li $pring_left [expr {$tap_y - 0.085}] $row_right [expr {$tap_y + 0.085}]

set y $track_y(VSS)
via1 $pring_left $y
set xs [lsort -real $track_xs(VSS)]
rect m2 [expr {$pring_left - 0.18}] [expr {$y - 0.14}] [lindex $xs 0] [expr {$y + 0.14}]

label_ports $ports

write_cell detector
quit -noprompt
