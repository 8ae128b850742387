# Bias DAC layout

# Shared drawing primitives, read before the script leaves the repository root
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Device sizes, equal to cells/bias_dac.spice: w per finger, l and fingers for MOS;
# w, total l and series bars for resistors; the unit devices are single fingers
set unit_mirror  {w 3 l 1 nf 1}
set unit_switch  {w 1 l 0.15 nf 1}
set logic_p      {w 1 l 0.15 nf 1}
set logic_n      {w 1 l 0.15 nf 1}
set inverter_n   {w 0.5 l 0.15 nf 1}
set vcas_diode   {w 1.6 l 0.2 nf 1}
set kick_copy    {w 0.8 l 0.2 nf 1}
set rcas         {w 1 l 72 bars 4}
set rdet         {w 0.5 l 72 bars 4}
set ccas         {w 10 l 10}

# Unit groups: units, mirror gate, switch gate, drain
# The array holds exactly the 108 units, so no spare dummy sits inside it. Every
# group fills positions in pairs that mirror each other through the array's centre.
# The four odd groups leave one unit each, and these go to the two innermost pairs:
# ref with reflp, then fix with det. The ten reference units of the low-power
# diode are then centred exactly, and each odd group misses the centre by a fifth of
# the innermost pair's offset or less.
set groups {
    ref    5  IREF VSS     IREF
    reflp  5  IREF lpb     IREF
    fix    35 pg   VSS     VB
    det    5  pg   det_off DETB
    b0     2  pg   trimb0  VB
    b1     4  pg   trimb1  VB
    b2     8  pg   trimb2  VB
    b3     16 pg   trimb3  VB
    cas    10 pg   VSS     VCAS
    caslp  10 pg   lpb     VCAS
    kick   4  pg   VSS     kick
    kicklp 4  pg   lpb     kick
}
set array_rows 6
set array_cols 18

# Logic rows: name, size, source, drain, gate
set nfet_row {
    eninv_n   inverter_n VSS    enb     EN
    pass_n    logic_n    pg     IREF    EN
    vboff     logic_n    VSS    VB      enb
    vcasoff   logic_n    VSS    VCAS    enb
    kickoff   logic_n    VSS    kick    enb
    inv0_n    inverter_n VSS    trimb0  TRIM0
    inv1_n    inverter_n VSS    trimb1  TRIM1
    inv2_n    inverter_n VSS    trimb2  TRIM2
    inv3_n    inverter_n VSS    trimb3  TRIM3
    lpinv_n   inverter_n VSS    lpb     LOW_POWER
    kickinv_n inverter_n VSS    kickb   kick
    nand_na   logic_n    nand_m det_off EN
    nand_nb   logic_n    VSS    nand_m  TEST_EN
    mcas      vcas_diode vcas_r VCAS    VCAS
    mdet      kick_copy  kick_r kick    VCAS
}
set pfet_row {
    eninv_p   logic_p VDDA enb     EN
    pass_p    logic_p pg   IREF    enb
    pgoff     logic_p VDDA pg      EN
    inv0_p    logic_p VDDA trimb0  TRIM0
    inv1_p    logic_p VDDA trimb1  TRIM1
    inv2_p    logic_p VDDA trimb2  TRIM2
    inv3_p    logic_p VDDA trimb3  TRIM3
    lpinv_p   logic_p VDDA lpb     LOW_POWER
    kickinv_p logic_p VDDA kickb   kick
    mkick     logic_p VDDA VCAS    kickb
    nand_pa   logic_p VDDA det_off EN
    nand_pb   logic_p VDDA det_off TEST_EN
}
# Resistors: size, first end, second end
set resistors {
    rcas vcas_r VSS
    rdet kick_r VSS
}
set ports {VDDA VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 EN TEST_EN LOW_POWER VB VCAS DETB}

# Wiring pitches (um)
set track_pitch 0.42
set gate_offset 0.42
set tile_gap 0.4
set switch_gap 0.35
set trunk_pitch 0.7
set ring_margin 1.5
set ring_gap 2.5

start_cell bias_dac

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
proc place_mos {row type size x base stripe_nets gate side} {
    global gate_offset risers
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    if {$nf > 1 && $l < 0.26} {
        error "fingered devices need l >= 0.26 here (gate contacts alternate below that)"
    }
    if {$type eq "p"} {
        set shift -0.18
        set pad_offset 0.32
        set generator sky130_fd_pr__pfet_01v8
    } else {
        set shift -0.155
        set pad_offset 0.275
        set generator sky130_fd_pr__nfet_01v8
    }
    set cell [device_cell $generator [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    place $cell $x [expr {$base + $w / 2.0 - $shift}]

    set pitch [mos_pitch $size]
    set half [mos_half $size]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $stripe_nets [expr {$k % [llength $stripe_nets]}]]
        if {$net ne ""} {
            lappend risers($row) [list [expr {$x - $half + $k * $pitch}] [expr {$base + 0.1}] $net]
        }
    }

    # Gate strap over the pads, out to the riser
    set pad_y [expr {$base + $w + $pad_offset}]
    set pad_half [expr {max($l - 0.04, 0.29) / 2.0}]
    set first_pad [expr {$x - ($nf - 1) * $pitch / 2.0 - $pad_half}]
    set last_pad [expr {$x + ($nf - 1) * $pitch / 2.0 + $pad_half}]
    if {$side eq "l"} {
        set riser_x [expr {$x - $half - $gate_offset}]
        rect m1 [expr {$riser_x - 0.115}] [expr {$pad_y - 0.115}] $last_pad [expr {$pad_y + 0.115}]
    } else {
        set riser_x [expr {$x + $half + $gate_offset}]
        rect m1 $first_pad [expr {$pad_y - 0.115}] [expr {$riser_x + 0.115}] [expr {$pad_y + 0.115}]
    }
    lappend risers($row) [list $riser_x [expr {$pad_y + 0.115}] $gate]
}

# Unit: mirror with its gate riser on the left, switch beside it; a dummy has every node on VDDA
proc unit_offset {} {
    global unit_mirror unit_switch switch_gap
    return [expr {[lindex [mos_reach $unit_mirror l] 1] + $switch_gap + [lindex [mos_reach $unit_switch r] 0]}]
}

proc place_unit {row x base gate on drain} {
    global unit_mirror unit_switch
    set switch_x [expr {$x + [unit_offset]}]
    place_mos $row p $unit_mirror $x $base [list $drain ""] $gate l
    place_mos $row p $unit_switch $switch_x $base [list "" VDDA] $on r
    set bridge_end [expr {$switch_x - [mos_half $unit_switch]}]
    if {$drain eq "VDDA"} {set bridge_end [expr {$switch_x + [mos_half $unit_switch]}]}
    rect m1 [expr {$x + [mos_half $unit_mirror]}] [expr {$base + 0.1}] $bridge_end [expr {$base + 0.34}]
}

# Resistor bars in series, joined at alternate ends; both ends go down to the bus
proc resistor_generator {w} {
    foreach {width name} {5.73 5p73 2.85 2p85 1.41 1p41 0.69 0p69} {
        if {$w >= $width} {return sky130_fd_pr__res_high_po_$name}
    }
    return sky130_fd_pr__res_high_po_0p35
}

proc resistor_width {size} {
    set bars [dict get $size bars]
    set w [dict get $size w]
    return [expr {$bars * ($w + 0.48) + ($bars % 2 ? 1.0 : 0.0)}]
}

proc place_resistor {row size x base first second} {
    global risers
    set w [dict get $size w]
    set bars [dict get $size bars]
    set bar_l [expr {[dict get $size l] / double($bars)}]
    set pitch [expr {$w + 0.48}]
    set cell [device_cell [resistor_generator $w] [list w $w l $bar_l nx $bars guard 0]]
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
    lappend risers($row) [list [expr {$x + $w / 2.0}] [expr {$base + 0.1}] $first]
    set last [expr {$x + $w / 2.0 + ($bars - 1) * $pitch}]
    if {$bars % 2} {
        # odd count: bring the top end down beside the last bar
        set riser_x [expr {$last + $w / 2.0 + 0.6}]
        rect m1 [expr {$last - $head_half}] [expr {$top - 0.6}] [expr {$riser_x + 0.115}] $top
        lappend risers($row) [list $riser_x $top $second]
    } else {
        lappend risers($row) [list $last [expr {$base + 0.1}] $second]
    }
}

# Nets on the bus of an array row
set inner_nets {VDDA}
foreach {group count gate on drain} $groups {
    foreach net [list $gate $on $drain] {
        if {[lsearch -exact $inner_nets $net] < 0} {lappend inner_nets $net}
    }
}

# Pair every array position with its mirror about the centre, nearest pairs first
set row_pitch [expr {[llength $inner_nets] * $track_pitch + 1.6 + [mos_height p $unit_mirror]}]
set unit_pitch [expr {[lindex [mos_reach $unit_mirror l] 0] + [unit_offset] + [lindex [mos_reach $unit_switch r] 1] + $tile_gap}]
set pairs {}
set centre_cell {}
for {set r 0} {$r < $array_rows} {incr r} {
    for {set c 0} {$c < $array_cols} {incr c} {
        set index [expr {$r * $array_cols + $c}]
        set mirror [expr {($array_rows - 1 - $r) * $array_cols + ($array_cols - 1 - $c)}]
        set distance [expr {hypot(($c - ($array_cols - 1) / 2.0) * $unit_pitch, ($r - ($array_rows - 1) / 2.0) * $row_pitch)}]
        if {$index < $mirror} {
            lappend pairs [list $distance $r $c]
        } elseif {$index == $mirror} {
            set centre_cell [list $r $c]
        }
    }
}
set pairs [lsort -real -index 0 $pairs]

# Put odd units and spare positions in the innermost pairs
set singles {}
set total 0
foreach {group count gate on drain} $groups {
    set need($group) [expr {$count / 2}]
    set dealt($group) 0
    if {$count % 2} {lappend singles $group}
    incr total $count
}
set spare [expr {$array_rows * $array_cols - $total}]
if {$spare < 0} {error "array of $array_rows x $array_cols is too small for $total units"}
for {set k 0} {$k < $spare} {incr k} {lappend singles dummy}
if {$centre_cell ne ""} {
    set map([join $centre_cell ,]) [lindex $singles 0]
    set singles [lrange $singles 1 end]
}
set slot 0
foreach {first second} $singles {
    lassign [lindex $pairs $slot] distance r c
    set map($r,$c) $first
    set map([expr {$array_rows - 1 - $r}],[expr {$array_cols - 1 - $c}]) $second
    incr slot
}

# Deal the remaining pairs so that every group spreads from the centre outwards
set remaining [lrange $pairs $slot end]
set count_pairs [llength $remaining]
set k 0
foreach pair $remaining {
    incr k
    set best ""
    foreach {group count gate on drain} $groups {
        if {$dealt($group) >= $need($group)} continue
        set lag [expr {$need($group) * $k / double($count_pairs) - $dealt($group)}]
        if {$best eq "" || $lag > $best_lag} {
            set best $group
            set best_lag $lag
        }
    }
    incr dealt($best)
    lassign $pair distance r c
    set map($r,$c) $best
    set map([expr {$array_rows - 1 - $r}],[expr {$array_cols - 1 - $c}]) $best
}

# Print the map
puts "bias_dac: unit map, top row first"
for {set r [expr {$array_rows - 1}]} {$r >= 0} {incr r -1} {
    set line ""
    for {set c 0} {$c < $array_cols} {incr c} {append line [format " %-6s" $map($r,$c)]}
    puts "  $line"
}

# Print each group's centroid, in columns and rows from the array's centre
foreach {group count gate on drain} $groups {
    set sum_c 0.0
    set sum_r 0.0
    for {set r 0} {$r < $array_rows} {incr r} {
        for {set c 0} {$c < $array_cols} {incr c} {
            if {$map($r,$c) ne $group} continue
            set sum_c [expr {$sum_c + $c - ($array_cols - 1) / 2.0}]
            set sum_r [expr {$sum_r + $r - ($array_rows - 1) / 2.0}]
        }
    }
    puts [format "bias_dac: %-6s %2d units, centroid at %+.2f columns, %+.2f rows" $group $count \
        [expr {$sum_c / $count}] [expr {$sum_r / $count}]]
}

foreach {group count gate on drain} $groups {
    set unit_nets($group) [list $gate $on $drain]
}
set unit_nets(dummy) {VDDA VDDA VDDA}

# Nets on the buses of the logic rows
set nfet_nets {VSS}
foreach {name size source drain gate} $nfet_row {
    foreach net [list $source $drain $gate] {
        if {[lsearch -exact $nfet_nets $net] < 0} {lappend nfet_nets $net}
    }
}
foreach {name first second} $resistors {
    foreach net [list $first $second] {
        if {[lsearch -exact $nfet_nets $net] < 0} {lappend nfet_nets $net}
    }
}
set pfet_nets {VDDA}
foreach {name size source drain gate} $pfet_row {
    foreach net [list $source $drain $gate] {
        if {[lsearch -exact $pfet_nets $net] < 0} {lappend pfet_nets $net}
    }
}

# Row stack, bottom up: logic nfets and resistors, logic pfets, the unit array
set rows {nfet pfet}
set bus_nets(nfet) $nfet_nets
set bus_nets(pfet) $pfet_nets
set row_height(nfet) 0
foreach {name size source drain gate} $nfet_row {
    set row_height(nfet) [expr {max($row_height(nfet), [mos_height n [set $size]])}]
}
foreach {name first second} $resistors {
    set size [set $name]
    set row_height(nfet) [expr {max($row_height(nfet), [dict get $size l] / [dict get $size bars] + 4.4)}]
}
set row_height(pfet) 0
foreach {name size source drain gate} $pfet_row {
    set row_height(pfet) [expr {max($row_height(pfet), [mos_height p [set $size]])}]
}
for {set t 0} {$t < $array_rows + 2} {incr t} {
    lappend rows unit$t
    set row_height(unit$t) [mos_height p $unit_mirror]
    if {$t == 0 || $t == $array_rows + 1} {
        set bus_nets(unit$t) {VDDA}
    } else {
        set bus_nets(unit$t) $inner_nets
    }
}

# Stack the rows: bus below, devices above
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
puts [format "bias_dac: unit pitch %.3f um, row pitch %.3f um (ranked with %.3f um)" \
    $unit_pitch [expr {$base(unit2) - $base(unit1)}] $row_pitch]

# Place the logic nfets, then the resistors
set x $x0
foreach {name size source drain gate} $nfet_row {
    lassign [mos_reach [set $size] r] left right
    set x [expr {$x + $left}]
    place_mos nfet n [set $size] $x $base(nfet) [list $source $drain] $gate r
    set x [expr {$x + $right + $tile_gap}]
}
set x [expr {$x + 1.0}]
foreach {name first second} $resistors {
    place_resistor nfet [set $name] $x $base(nfet) $first $second
    set x [expr {$x + [resistor_width [set $name]] + 1.0}]
}
set right_edge $x

# Place the logic pfets
set x $x0
foreach {name size source drain gate} $pfet_row {
    lassign [mos_reach [set $size] r] left right
    set x [expr {$x + $left}]
    place_mos pfet p [set $size] $x $base(pfet) [list $source $drain] $gate r
    set x [expr {$x + $right + $tile_gap}]
}
set right_edge [expr {max($right_edge, $x)}]

# Place the unit array with its ring of dummies
set mirror_left [lindex [mos_reach $unit_mirror l] 0]
for {set t 0} {$t < $array_rows + 2} {incr t} {
    for {set j 0} {$j < $array_cols + 2} {incr j} {
        set group dummy
        if {$t >= 1 && $t <= $array_rows && $j >= 1 && $j <= $array_cols} {
            set group $map([expr {$t - 1}],[expr {$j - 1}])
        }
        set x [expr {$x0 + $j * $unit_pitch + $mirror_left}]
        place_unit unit$t $x $base(unit$t) {*}$unit_nets($group)
    }
}
set right_edge [expr {max($right_edge, $x0 + ($array_cols + 2) * $unit_pitch)}]

# Ring and trunk positions
set nring_left [expr {$x0 - $ring_margin}]
set nring_right [expr {$right_edge + $ring_margin}]

# Trunks on metal 3 for every net that leaves its row, and for every port
set trunk_nets {}
foreach net [concat {VCAS} $ports] {
    if {[lsearch -exact $trunk_nets $net] < 0} {lappend trunk_nets $net}
}
foreach row $rows {
    foreach net $bus_nets($row) {
        set count 0
        foreach other $rows {
            if {[info exists track_y($other,$net)]} {incr count}
        }
        if {$count > 1 && [lsearch -exact $trunk_nets $net] < 0} {lappend trunk_nets $net}
    }
}
set trunk_start [expr {$nring_right + 1.5}]
set k 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$trunk_start + $k * $trunk_pitch}]
    incr k
}
set trunk_end [expr {$trunk_start + ($k - 1) * $trunk_pitch}]

# Local MIM under the trunks
set ccas_w [dict get $ccas w]
set ccas_l [dict get $ccas l]
set lowest [expr {$track_y(nfet,[lindex $bus_nets(nfet) end]) - 0.5}]
set via_y [expr {$lowest - 0.8}]
set capm_top [expr {$via_y - 1.8}]
set mim_x [expr {$trunk_x(VCAS) + 0.73}]
set mim_y [expr {$capm_top - $ccas_l / 2.0}]

# P-tap ring round everything; drawn first, since its pwell fill would replace the nwell
set pring_left [expr {$nring_left - 2.0}]
set pring_right [expr {$trunk_end + 2.0}]
set pring_bottom [expr {$mim_y - $ccas_l / 2.0 - 2.0}]
set pring_top [expr {$nring_top + 2.0}]
box 0 0 0 0
box position [on_grid [expr {($pring_left + $pring_right) / 2.0}]]um [on_grid [expr {($pring_bottom + $pring_top) / 2.0}]]um
sky130::guard_ring [expr {$pring_right - $pring_left}] [expr {$pring_top - $pring_bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub viagl 100}]

# N-tap ring round the pfets and the array, joined to VDDA on its left side
box 0 0 0 0
box position [on_grid [expr {($nring_left + $nring_right) / 2.0}]]um [on_grid [expr {($nring_bottom + $nring_top) / 2.0}]]um
sky130::guard_ring [expr {$nring_right - $nring_left}] [expr {$nring_top - $nring_bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagl 100}]

# Tap strip under each bus, joined to its ring by local interconnect; every diffusion
# must lie within 15 um of a tap (LU.2, LU.3)
foreach row $rows {
    if {$row eq "nfet"} {
        tap_strip psd psc $pring_left $pring_right $tap_y($row)
    } else {
        tap_strip nsd nsc $nring_left $nring_right $tap_y($row)
    }
}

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
        if {$net eq "VDDA" && $row ne "nfet"} {
            lappend track_xs($row,$net) $nring_left
            via1 $nring_left $track_y($row,$net)
        }
        set xs [lsort -real $track_xs($row,$net)]
        set y $track_y($row,$net)
        rect m2 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.14}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.14}]
    }
}

# Draw the MIM and reach both plates from metal 4
place [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $ccas_w l $ccas_l]] $mim_x $mim_y
set strip_x [expr {$mim_x + $ccas_w / 2.0 + 0.67}]
foreach net {VCAS VSS} {
    lappend trunk_ys($net) $via_y
    via3 $trunk_x($net) $via_y
}
rect m4 [expr {$trunk_x(VCAS) - 0.2}] [expr {$capm_top - 0.5}] [expr {$trunk_x(VCAS) + 0.2}] [expr {$via_y + 0.165}]
set vss_from [expr {min($trunk_x(VSS), $strip_x)}]
set vss_to [expr {max($trunk_x(VSS), $strip_x)}]
rect m4 [expr {$vss_from - 0.2}] [expr {$via_y - 0.2}] [expr {$vss_to + 0.2}] [expr {$via_y + 0.2}]
rect m4 [expr {$strip_x - 0.2}] [expr {$capm_top - 0.5}] [expr {$strip_x + 0.2}] [expr {$via_y + 0.2}]

# Draw the trunks
foreach net $trunk_nets {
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

write_cell bias_dac
quit -noprompt
