# Test multiplexer layout

# Shared drawing primitives, read before the script leaves the repository root
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Read every MOSFET of cells/test_mux.spice: nets, w, l and fingers
set schematic [file join [file dirname [file normalize [info script]]] .. cells test_mux.spice]
proc read_devices {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split [string map [list "\n+" " "] $text] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $fields 0]] || ![regexp {sky130_fd_pr__([np])fet_01v8} $line - type]} {continue}
        set values [dict create nf 1]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set values [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {error "test_mux: [lindex $fields 0] has no $key"}
        }
        lassign [lrange $fields 1 4] drain gate source body
        lappend devices [list [string tolower [lindex $fields 0]] $type $drain $gate $source $body $values]
    }
    if {![llength $devices]} {error "test_mux: no MOSFET in $path"}
    return $devices
}
set devices [read_devices $schematic]
set ports {DET SLICE TEST VDDA VSS EN TEST_EN TEST_SEL}

# Wiring pitches (um)
set track_pitch 0.42
set gate_offset 0.42
set tile_gap 0.4
set ring_margin 1.5
set ring_gap 2.5
set trunk_pitch 0.7

start_cell test_mux

proc place {cell x y name} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

# Single-finger MOS geometry, gate contact on top only
proc mos_half {size} {
    return [expr {([dict get $size l] + 0.29) / 2.0}]
}

proc mos_reach {size} {
    global gate_offset
    set half [mos_half $size]
    return [list [expr {$half + 0.145}] [expr {$half + $gate_offset + 0.13}]]
}

# Place one finger with stripe bottoms at base; stripes and the gate riser go down to
# the row's bus, the riser on the right
proc place_finger {row type size x base source drain gate name} {
    global gate_offset risers
    set w [dict get $size w]
    set l [dict get $size l]
    if {$type eq "p"} {
        set shift -0.18
        set pad_offset 0.32
        set generator sky130_fd_pr__pfet_01v8
    } else {
        set shift -0.155
        set pad_offset 0.275
        set generator sky130_fd_pr__nfet_01v8
    }
    set cell [device_cell $generator [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
    place $cell $x [expr {$base + $w / 2.0 - $shift}] $name

    set half [mos_half $size]
    lappend risers($row) [list [expr {$x - $half}] [expr {$base + 0.1}] $source]
    lappend risers($row) [list [expr {$x + $half}] [expr {$base + 0.1}] $drain]

    # gate strap over the pad, out to the riser
    set pad_y [expr {$base + $w + $pad_offset}]
    set pad_half [expr {max($l - 0.04, 0.29) / 2.0}]
    set riser_x [expr {$x + $half + $gate_offset}]
    rect m1 [expr {$x - $pad_half}] [expr {$pad_y - 0.115}] [expr {$riser_x + 0.115}] [expr {$pad_y + 0.115}]
    lappend risers($row) [list $riser_x [expr {$pad_y + 0.115}] $gate]
}

# Split the devices into rows of single fingers, nfets below and pfets above.
# At l = 0.15 a fingered cell alternates its gate contacts between top and bottom,
# which would block the stripes' way down to the bus, so every finger is its own cell.
foreach row {nfet pfet} {
    set fingers($row) {}
    set bus_nets($row) [expr {$row eq "nfet" ? "VSS" : "VDDA"}]
    set row_height($row) 0
}
foreach device $devices {
    lassign $device name type drain gate source body size
    set row [expr {$type eq "n" ? "nfet" : "pfet"}]
    if {$body ne [lindex $bus_nets($row) 0]} {
        error "test_mux: $name has its body on $body"
    }
    set nf [dict get $size nf]
    set finger_size [dict create w [expr {double([dict get $size w]) / $nf}] l [dict get $size l]]
    for {set k 0} {$k < $nf} {incr k} {
        set finger_name [string toupper $name]
        if {$nf > 1} {append finger_name _$k}
        lappend fingers($row) [list $finger_name $type $finger_size $source $drain $gate]
    }
    foreach net [list $source $drain $gate] {
        if {[lsearch -exact $bus_nets($row) $net] < 0} {lappend bus_nets($row) $net}
    }
    set row_height($row) [expr {max($row_height($row), [mos_height $type $finger_size])}]
}
puts "test_mux: [llength $fingers(nfet)] nfet and [llength $fingers(pfet)] pfet fingers"

# Stack the rows: bus below, devices above; the pfet row sits in the n-tap ring
set rows {nfet pfet}
set x0 0.0
set y 0.0
foreach row $rows {
    if {$row eq "pfet"} {
        set nring_bottom [expr {$y + $ring_gap}]
        set y [expr {$nring_bottom + $ring_margin}]
    }
    set tracks [llength $bus_nets($row)]
    set tap_y($row) [expr {$y + 0.5}]
    set base($row) [expr {$y + $tracks * $track_pitch + 1.3}]
    set k 0
    foreach net $bus_nets($row) {
        set track_y($row,$net) [expr {$base($row) - 0.3 - 0.14 - $k * $track_pitch}]
        incr k
    }
    set y [expr {$base($row) + $row_height($row) + 0.3}]
    set risers($row) {}
}
set nring_top [expr {$y + $ring_margin - 0.3}]

# Place the fingers of each row from the left
set right_edge $x0
foreach row $rows {
    set x $x0
    foreach finger $fingers($row) {
        lassign $finger name type size source drain gate
        lassign [mos_reach $size] left right
        set x [expr {$x + $left}]
        place_finger $row $type $size $x $base($row) $source $drain $gate $name
        set x [expr {$x + $right + $tile_gap}]
    }
    set row_right($row) $x
    set right_edge [expr {max($right_edge, $x)}]
}

# Ring and trunk positions; the n-tap ring closes round the pfet row alone
set nring_left [expr {$x0 - $ring_margin}]
set nring_right [expr {$row_right(pfet) + $ring_margin}]

# Trunks on metal 3 for every port and every net on both buses
set trunk_nets $ports
foreach net $bus_nets(nfet) {
    if {[lsearch -exact $bus_nets(pfet) $net] >= 0 && [lsearch -exact $trunk_nets $net] < 0} {
        lappend trunk_nets $net
    }
}
set trunk_start [expr {max($nring_right, $right_edge + $ring_margin) + 1.5}]
set k 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$trunk_start + $k * $trunk_pitch}]
    incr k
}
set trunk_end [expr {$trunk_start + ($k - 1) * $trunk_pitch}]

# P-tap ring round everything; drawn first, since its pwell fill would replace the nwell
set pring_left [expr {$nring_left - 2.0}]
set pring_right [expr {$trunk_end + 2.0}]
set pring_bottom -1.5
set pring_top [expr {$nring_top + 2.0}]
box 0 0 0 0
box position [on_grid [expr {($pring_left + $pring_right) / 2.0}]]um [on_grid [expr {($pring_bottom + $pring_top) / 2.0}]]um
sky130::guard_ring [expr {$pring_right - $pring_left}] [expr {$pring_top - $pring_bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub viagl 100}]

# N-tap ring round the pfets, joined to VDDA on its left side
box 0 0 0 0
box position [on_grid [expr {($nring_left + $nring_right) / 2.0}]]um [on_grid [expr {($nring_bottom + $nring_top) / 2.0}]]um
sky130::guard_ring [expr {$nring_right - $nring_left}] [expr {$nring_top - $nring_bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagl 100}]

# Tap strip under each bus, joined to its ring by local interconnect; every diffusion
# must lie within 15 um of a tap (LU.2, LU.3)
tap_strip psd psc $pring_left $pring_right $tap_y(nfet)
tap_strip nsd nsc $nring_left $nring_right $tap_y(pfet)

# Risers, vias and tracks of each row
foreach row $rows {
    foreach riser $risers($row) {
        lassign $riser x top net
        set y $track_y($row,$net)
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $top
        via1 $x $y
        lappend track_xs($row,$net) $x
    }
    foreach net $bus_nets($row) {
        if {[info exists trunk_x($net)]} {
            lappend track_xs($row,$net) $trunk_x($net)
            via2 $trunk_x($net) $track_y($row,$net)
            lappend trunk_ys($net) $track_y($row,$net)
        }
        if {$net eq "VDDA"} {
            lappend track_xs($row,$net) $nring_left
            via1 $nring_left $track_y($row,$net)
        }
        set xs [lsort -real $track_xs($row,$net)]
        set y $track_y($row,$net)
        rect m2 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.14}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.14}]
    }
}

# Draw the trunks
foreach net $trunk_nets {
    if {![info exists trunk_ys($net)]} {error "test_mux: port $net is on no bus"}
    set ys [lsort -real $trunk_ys($net)]
    set bottom [lindex $ys 0]
    set top [expr {max([lindex $ys end], $bottom + 1.0)}]
    rect m3 [expr {$trunk_x($net) - 0.165}] [expr {$bottom - 0.19}] [expr {$trunk_x($net) + 0.165}] [expr {$top + 0.19}]
}

# Join the p-tap ring to the VSS track of the nfet bus
set y $track_y(nfet,VSS)
via1 $pring_left $y
set xs [lsort -real $track_xs(nfet,VSS)]
rect m2 [expr {$pring_left - 0.18}] [expr {$y - 0.14}] [lindex $xs 0] [expr {$y + 0.14}]

label_ports $ports

write_cell test_mux
puts "test_mux: wrote build/gds/test_mux.gds"
quit -noprompt
