# Drawing primitives shared by the block scripts

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Vias: metal below runs along the riser, metal above along the track
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.14}] [expr {$x + 0.18}] [expr {$y + 0.14}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    box [on_grid [expr {$x - 0.16}]]um [on_grid [expr {$y - 0.16}]]um [on_grid [expr {$x + 0.16}]]um [on_grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}

# Draw each generator cell once and reuse it
proc device_cell {generator params} {
    global cell_cache
    set key "$generator $params"
    if {![info exists cell_cache($key)]} {
        set cell_cache($key) [magic::gencell_makecell sky130::$generator {*}$params]
    }
    return $cell_cache($key)
}

proc mos_pitch {size} {
    set l [dict get $size l]
    if {[dict get $size nf] == 1} {return [expr {$l + 0.29}]}
    return [expr {max($l, 0.185) + 0.29}]
}

proc tap_strip {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc mos_height {type size} {
    set pad_offset [expr {$type eq "p" ? 0.32 : 0.275}]
    return [expr {[dict get $size w] + $pad_offset + 0.2}]
}

# Start from an empty cell in build/mag/NAME
proc start_cell {name} {
    drc off
    crashbackups stop
    locking disable
    file mkdir build/mag/$name build/gds
    cd build/mag/$name
    file delete -force ../../gds/$name.gds
    load $name
    catch {cellname delete (UNNAMED)}
}

# Port labels on the trunks, in the order of the subcircuit
proc label_ports {ports} {
    global trunk_x trunk_ys
    foreach net $ports {
        set ys [lsort -real $trunk_ys($net)]
        set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
        box [on_grid [expr {$trunk_x($net) - 0.05}]]um [on_grid [expr {$y - 0.05}]]um [on_grid [expr {$trunk_x($net) + 0.05}]]um [on_grid [expr {$y + 0.05}]]um
        label $net c m3
        port make
    }
}

# Write the cell and its GDS, and report its size inside the tap ring
proc write_cell {name} {
    global pring_left pring_right pring_top pring_bottom
    select top cell
    puts "$name: [format %.2f [expr {$pring_right - $pring_left + 0.5}]] x [format %.2f [expr {$pring_top - $pring_bottom + 0.5}]] um"
    writeall force
    gds write ../../gds/$name.gds
}
