# Fogwend bias DAC: PMOS source array in common centroid, switch pairs, bit inverters, dump diode

source [file join [file dirname [info script]] draw.tcl]
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
cellname create idac5
load idac5

# Source fingers (2u/4u), one letter each: F the 48-unit floor, 4 to 0 the banks B4 to B0, H the
# half unit, D a dummy. The lower five rows are the upper five turned by 180 degrees, with H
# turned into D, so every bank is made of pairs placed symmetrically about the array centre. A
# linear gradient in x or y then moves every bank by the same fraction and the ratios hold. Every
# column holds six F and two 4, which spreads the large banks evenly over the array. The dummy
# ring and the well ties between the rows give every finger the same surroundings.
set map {
    4F4FF2F4FF4F4FF3
    F2FF4F4FF3F3FF4F
    3FF1F4FF4F2FF3F4
    FF3F3FFHF4FF1F2F
    F4F4FF3F0FF4F4FF
    FF4F4FF0F3FF4F4F
    F2F1FF4FDFF3F3FF
    4F3FF2F4FF4F1FF3
    F4FF3F3FF4F4FF2F
    3FF4F4FF4F2FF4F4
}
set rows [llength $map]
set columns [string length [lindex $map 0]]

# Drain track of each bank (y offset in a row), and its switch pair: gates, fingers and finger
# width. Each switch keeps the schematic's total width (m times 0.5u) in fewer, wider fingers.
set tracks {F 1.68 4 1.12 3 0.56 2 0.0 1 -0.56 0 -1.12 H -1.68}
set pairs {
    F STBY  STBYB 12 4
    4 B4N   B4    4  4
    3 B3N   B3    2  4
    2 B2N   B2    1  4
    1 B1N   B1    1  2
    0 B0N   B0    1  1
    H HALFN HALF  1  0.5
}

set pitch_x 5.3
set pitch_y 4.2
proc column_x {c} { expr {($c - ($::columns - 1) / 2.0) * $::pitch_x} }
proc row_y {r} { expr {(($::rows - 1) / 2.0 - $r) * $::pitch_y} }

set unit [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 4 nf 1 guard 0 viagate 0]
set blank [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 4 nf 1 guard 0 viagate 0 viasrc 0 viadrn 0]
set x_left [column_x -1]
set x_right [column_x $columns]
set y_top [row_y -1]
set y_bottom [row_y $rows]

# source array. Even columns have their drain on the left, odd ones on the right, so each pair
# of columns shares one VDD strap between them. The gate pads are joined into a PBIAS rail above
# and below every row.
for {set r -1} {$r <= $rows} {incr r} {
    set y [row_y $r]
    for {set c -1} {$c <= $columns} {incr c} {
        set x [column_x $c]
        if {$r < 0 || $r >= $rows || $c < 0 || $c >= $columns} {
            place $blank $x $y
            continue
        }
        place $unit $x $y
        set bank [string index [lindex $map $r] $c]
        if {$bank eq "D"} {
            # inner dummy, tied to VDD through its source strap
            rect m1 [expr {$x - 2.34}] [expr {$y - 0.93}] [expr {$x + 2.34}] [expr {$y + 0.93}]
            rect m1 [expr {$x - 1.94}] [expr {$y - 1.325}] [expr {$x + 1.94}] [expr {$y + 1.325}]
            continue
        }
        foreach sign {-1 1} {
            rect m1 [expr {$x - 2.65}] [expr {$y + $sign * 1.115}] [expr {$x + 2.65}] [expr {$y + $sign * 1.325}]
        }
        set x_drain [expr {$c % 2 ? $x + 2.19 : $x - 2.19}]
        set y_track [expr {$y + [dict get $tracks $bank]}]
        rect m2 [expr {$x_drain - 0.1}] [expr {min($y - 0.5, $y_track)}] [expr {$x_drain + 0.1}] [expr {max($y + 0.5, $y_track)}]
        stack 2 3 [expr {$x_drain - 0.15}] [expr {$y_track - 0.15}] [expr {$x_drain + 0.15}] [expr {$y_track + 0.15}]
        dict set present $bank $r 1
    }
}

# bank tracks, drawn only in the rows that hold the bank
set track_left [expr {[column_x 0] - 2.5}]
set track_right [expr {[column_x [expr {$columns - 1}]] + 2.5}]
dict for {bank in_rows} $present {
    foreach r [dict keys $in_rows] {
        set y [expr {[row_y $r] + [dict get $tracks $bank]}]
        rect m3 $track_left [expr {$y - 0.15}] $track_right [expr {$y + 0.15}]
    }
}

# PBIAS rails to a Metal2 spine over each dummy column. The dummies there carry no Metal2, which
# leaves room for the jog, and their plate is narrower at the gate pads' height so the rail end
# clears it.
foreach {x_spine x_edge sign} [list $x_left [column_x 0] -1 $x_right [column_x [expr {$columns - 1}]] 1] {
    for {set r 0} {$r < $rows} {incr r} {
        foreach side {-1 1} {
            set y [expr {[row_y $r] + $side * 1.22}]
            set x_via [expr {$x_edge + $sign * 2.85}]
            rect m1 [expr {min($x_edge, $x_edge + $sign * 3.05)}] [expr {$y - 0.105}] [expr {max($x_edge, $x_edge + $sign * 3.05)}] [expr {$y + 0.105}]
            rect via1 [expr {$x_via - 0.1}] [expr {$y - 0.1}] [expr {$x_via + 0.1}] [expr {$y + 0.1}]
            rect m2 [expr {min($x_spine - 0.5, $x_via - 0.15)}] [expr {$y - 0.15}] [expr {max($x_spine + 0.5, $x_via + 0.15)}] [expr {$y + 0.15}]
        }
    }
    rect m2 [expr {$x_spine - 0.5}] [expr {[row_y [expr {$rows - 1}]] - 1.4}] [expr {$x_spine + 0.5}] [expr {[row_y 0] + 1.4}]
}

# dummy frame on Metal1, every dummy's terminals tied to VDD
foreach r [list -1 $rows] {
    set y [row_y $r]
    rect m1 [expr {$x_left - 2.34}] [expr {$y - 1.325}] [expr {$x_right + 2.34}] [expr {$y + 1.325}]
}
foreach x [list $x_left $x_right] {
    rect m1 [expr {$x - 1.94}] $y_bottom [expr {$x + 1.94}] $y_top
    for {set r 0} {$r < $rows} {incr r} {
        set y [row_y $r]
        rect m1 [expr {$x - 2.34}] [expr {$y - 0.93}] [expr {$x + 2.34}] [expr {$y + 0.93}]
    }
}

# N-well ties between the rows, since the array centre is too far from the outer ring for
# latch-up (LU.a, 20 um)
for {set r -1} {$r < $rows} {incr r} {
    set y [expr {[row_y $r] - $pitch_y / 2}]
    rect nsd [expr {$x_left - 2.34}] [expr {$y - 0.2}] [expr {$x_right + 2.34}] [expr {$y + 0.2}]
    rect nsc [expr {$x_left - 2.24}] [expr {$y - 0.1}] [expr {$x_right + 2.24}] [expr {$y + 0.1}]
    rect m1 [expr {$x_left - 2.34}] [expr {$y - 0.15}] [expr {$x_right + 2.34}] [expr {$y + 0.15}]
}

# VDD straps between the source pairs, landing on the dummy rows
for {set c 0} {$c < $columns} {incr c 2} {
    set x1 [expr {[column_x $c] + 2.09}]
    set x2 [expr {[column_x [expr {$c + 1}]] - 2.09}]
    rect m2 $x1 [expr {$y_bottom - 1.0}] $x2 [expr {$y_top + 1.0}]
    foreach y [list $y_top $y_bottom] {
        rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.8}] [expr {$x2 - 0.1}] [expr {$y + 0.8}]
    }
}

# Switch pairs under the array, each switch left of its dump switch. The inverter between them
# takes the switch gate on A and drives the dump gate from Y, and the two gate lines drop straight
# onto those pins. Even straps are the bank node, odd straps OUT or DUMP.
set y_active [expr {$y_bottom - 1.37 - 2.5}]
set y_node [expr {$y_active + 1.0}]
set y_out [expr {$y_active - 5.0}]
set y_dump [expr {$y_active - 5.8}]
set y_ring [expr {$y_active - 7.0}]
set y_inv [expr {$y_ring - 5.5}]
set y_bar [expr {$y_active + 0.22}]
set x_first -27.0
set finger 0.51

proc switch_device {x nf w y_active bar_end y_node y_drain} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l 0.13 nf $nf guard 0 viagate 0 topc 1 botc 0]
    place $cell $x [expr {$y_active - $w / 2.0 + 0.095}]
    set y_mid [expr {$y_active - $w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + ($i - $nf / 2.0) * $::finger}]
        set y_to [expr {$i % 2 ? $y_drain : $y_node}]
        rect m2 [expr {$xs - 0.1}] [expr {min($y_mid, $y_to)}] [expr {$xs + 0.1}] [expr {max($y_mid, $y_to)}]
        stack 2 3 [expr {$xs - 0.15}] [expr {$y_to - 0.15}] [expr {$xs + 0.15}] [expr {$y_to + 0.15}]
    }
    set reach [expr {($nf - 1) / 2.0 * $::finger + 0.13}]
    rect m1 [expr {min($x - $reach, $bar_end)}] [expr {$y_active + 0.115}] [expr {max($x + $reach, $bar_end)}] [expr {$y_active + 0.325}]
    list [expr {$x - $nf / 2.0 * $::finger}] [expr {$x + $nf / 2.0 * $::finger}]
}

set cursor $x_first
set inverters {}
foreach {bank gate_on gate_dump nf w} $pairs {
    set x_inv [expr {$cursor + $nf * $finger + 0.68}]
    set cursor [expr {$x_inv + $nf * $finger + 4.12}]
    set x_a [expr {$x_inv + 0.47}]
    set x_y [expr {$x_inv + 0.97}]
    set span [expr {$nf / 2.0 * $finger + 0.6}]
    lassign [switch_device [expr {$x_a - $span}] $nf $w $y_active [expr {$x_a + 0.15}] $y_node $y_out] node_left
    lassign [switch_device [expr {$x_y + $span}] $nf $w $y_active [expr {$x_y - 0.15}] $y_node $y_dump] - node_right
    rect m3 [expr {$node_left - 0.15}] [expr {$y_node - 0.2}] [expr {$node_right + 0.15}] [expr {$y_node + 0.2}]

    # gate lines down to the inverter, or to the STBY pins for the floor
    if {$bank eq "F"} {
        set y_end [expr {$y_inv + 1.0}]
        set ends [list $y_end $y_end]
    } else {
        place sg13g2_inv_1 $x_inv $y_inv
        lappend inverters $x_inv
        set ends [list [expr {$y_inv + 1.585}] [expr {$y_inv + 2.6}]]
        rect via1 [expr {$x_a - 0.1}] [lindex $ends 0] [expr {$x_a + 0.1}] [expr {[lindex $ends 0] + 0.2}]
        rect via1 [expr {$x_y - 0.1}] [lindex $ends 1] [expr {$x_y + 0.1}] [expr {[lindex $ends 1] + 0.2}]
    }
    foreach x [list $x_a $x_y] y_end $ends {
        rect via1 [expr {$x - 0.1}] [expr {$y_bar - 0.1}] [expr {$x + 0.1}] [expr {$y_bar + 0.1}]
        rect m2 [expr {$x - 0.1}] [expr {$y_end - 0.05}] [expr {$x + 0.1}] [expr {$y_bar + 0.15}]
    }
    pin $gate_on m2 [expr {$x_a - 0.1}] [expr {$y_ring - 1.4}] [expr {$x_a + 0.1}] [expr {$y_ring - 1.0}]
    if {$bank eq "F"} {
        pin $gate_dump m2 [expr {$x_y - 0.1}] [expr {$y_ring - 1.4}] [expr {$x_y + 0.1}] [expr {$y_ring - 1.0}]
    }

    # bank riser on Metal4 from its tracks down to the node bus
    set x_riser [expr {$x_inv + 0.72}]
    rect m4 [expr {$x_riser - 0.25}] [expr {$y_node - 0.2}] [expr {$x_riser + 0.25}] [expr {[row_y 0] + 2.0}]
    stack 3 4 [expr {$x_riser - 0.15}] [expr {$y_node - 0.15}] [expr {$x_riser + 0.15}] [expr {$y_node + 0.15}]
    foreach r [dict keys [dict get $present $bank]] {
        set y [expr {[row_y $r] + [dict get $tracks $bank]}]
        stack 3 4 [expr {$x_riser - 0.15}] [expr {$y - 0.15}] [expr {$x_riser + 0.15}] [expr {$y + 0.15}]
    }
}
set x_last [expr {[lindex $inverters end] + 1.44}]

# MNDUMP, the dump diode, right of the inverters: sources down through Metal2 to its VSS ring,
# drains up to DUMP and onto the gate bar
set nmos_x [expr {$x_last + 6.0}]
set nmos_y [expr {$y_inv - 1.5}]
set nmos [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 0.5 nf 4 guard 1 viagate 0]
place $nmos $nmos_x $nmos_y
set y_gate [expr {$nmos_y + 2.72}]
rect m1 [expr {$nmos_x - 1.55}] [expr {$y_gate - 0.105}] [expr {$nmos_x + 1.55}] [expr {$y_gate + 0.105}]
rect m1 [expr {$nmos_x - 1.55}] [expr {$nmos_y - 2.8}] [expr {$nmos_x + 1.55}] [expr {$nmos_y - 2.64}]
for {set i 0} {$i <= 4} {incr i} {
    set xs [expr {$nmos_x + ($i - 2) * 0.88}]
    if {$i % 2} {
        rect via1 [expr {$xs - 0.1}] [expr {$y_gate - 0.1}] [expr {$xs + 0.1}] [expr {$y_gate + 0.1}]
        rect m2 [expr {$xs - 0.1}] $nmos_y [expr {$xs + 0.1}] $y_dump
        stack 2 3 [expr {$xs - 0.15}] [expr {$y_dump - 0.15}] [expr {$xs + 0.15}] [expr {$y_dump + 0.15}]
    } else {
        set y_tap [expr {$nmos_y - 3.3}]
        rect m2 [expr {$xs - 0.1}] [expr {$y_tap - 0.15}] [expr {$xs + 0.1}] $nmos_y
        rect m1 [expr {$xs - 0.15}] [expr {$y_tap - 0.15}] [expr {$xs + 0.15}] [expr {$y_tap + 0.25}]
        rect via1 [expr {$xs - 0.1}] [expr {$y_tap - 0.1}] [expr {$xs + 0.1}] [expr {$y_tap + 0.1}]
    }
}

# OUT and DUMP buses
rect m3 $x_first [expr {$y_out - 0.2}] $x_last [expr {$y_out + 0.2}]
rect m3 $x_first [expr {$y_dump - 0.2}] [expr {$nmos_x + 1.0}] [expr {$y_dump + 0.2}]

# inverter supplies, VDD up to the well ring and VSS across to the diode's ring
set x_inv_first [lindex $inverters 0]
rect m1 $x_inv_first [expr {$y_inv + 3.56}] $x_last [expr {$y_inv + 4.0}]
rect m1 $x_inv_first [expr {$y_inv - 0.22}] [expr {$nmos_x - 2.2}] [expr {$y_inv + 0.22}]
rect m1 [expr {$x_inv_first - 0.6}] [expr {$y_inv + 3.56}] $x_inv_first [expr {$y_ring + 0.4}]

# N-well tap ring around the array and switches, tied to the dummy frame
set ring_x [expr {$x_right + 2.65 + 1.2}]
set ring_top [expr {$y_top + 1.37 + 1.2}]
foreach {x1 y1 x2 y2} [list -$ring_x $y_ring $ring_x [expr {$y_ring + 0.4}] \
        -$ring_x [expr {$ring_top - 0.4}] $ring_x $ring_top \
        -$ring_x $y_ring [expr {-$ring_x + 0.4}] $ring_top \
        [expr {$ring_x - 0.4}] $y_ring $ring_x $ring_top] {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}
rect nwell [expr {-$ring_x - 0.5}] [expr {$y_ring - 0.5}] [expr {$ring_x + 0.5}] [expr {$ring_top + 0.5}]
foreach y [list $y_top $y_bottom] {
    rect m1 [expr {-$ring_x}] [expr {$y - 1.0}] [expr {$x_left - 2.0}] [expr {$y + 1.0}]
    rect m1 [expr {$x_right + 2.0}] [expr {$y - 1.0}] $ring_x [expr {$y + 1.0}]
}

pin VDD m1 -1.0 [expr {$ring_top - 0.35}] 1.0 [expr {$ring_top - 0.05}]
pin VSS m1 $x_inv_first [expr {$y_inv - 0.2}] [expr {$x_inv_first + 1.0}] [expr {$y_inv + 0.2}]
pin PBIAS m2 [expr {$x_left - 0.5}] -0.5 [expr {$x_left + 0.5}] 0.5
pin OUT m3 $x_first [expr {$y_out - 0.2}] [expr {$x_first + 1.0}] [expr {$y_out + 0.2}]

finish idac5
