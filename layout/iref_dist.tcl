# Fogwend bias distribution: IREF diode, VREF copy and the VREF rppd string

set fingers 25
set finger_w 2
set finger_l 4
set pitch 4.38
set ref_w 2.0
set ref_l 4.4
set ref_units 5

source [file join [file dirname [info script]] draw.tcl]
cellname create iref_dist
load iref_dist
set mos [magic::gencell_makecell sg13g2::sg13_lv_pmos w $finger_w l $finger_l nf $fingers \
    guard 1 conn_gates 1 viagate 100 viasrc 80 viadrn 80]
set ref_cell [rppd $ref_w $ref_l $ref_units]
lassign [extent $mos] ring_x ring_y

# Ten rows of 25 fingers, diode (D) and copy (C) units interdigitated row by row in the order
# below, so a gradient along y moves both sides' centroids alike (4.4 against 4.6 rows). The
# rows share their guard rings.
set order {D C C D D C C D D C}
set row_pitch [expr {2 * $ring_y}]
set rows [llength $order]
set x_first [expr {-$fingers / 2.0 * $pitch}]
set x_last [expr {-$x_first}]
set x_iref [expr {-$ring_x - 2.0}]
set x_vref [expr {$ring_x + 2.4}]

for {set r 0} {$r < $rows} {incr r} {
    set y [expr {($r - ($rows - 1) / 2.0) * $row_pitch}]
    set side [lindex $order $r]
    place $mos 0 $y

    # drains on Metal3 pads; a diode's pads also reach down to its gate strap
    set pad_top [expr {$side eq "D" ? 1.365 : 0.785}]
    for {set k 0} {$k <= $fingers} {incr k 2} {
        set x [expr {$x_first + $k * $pitch}]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.785}] [expr {$x + 0.2}] [expr {$y + $pad_top}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.735}] [expr {$x + 0.1}] [expr {$y + 0.735}]
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.5}] [expr {$x + 0.1}] [expr {$y + 0.5}]
        if {$side eq "D"} {
            rect via2 [expr {$x - 0.1}] [expr {$y + 1.12}] [expr {$x + 0.1}] [expr {$y + 1.32}]
        }
    }

    # drain strap on Metal4, to IREF on the left or VREF on the right
    if {$side eq "D"} {
        rect m4 [expr {$x_iref - 0.5}] [expr {$y - 0.6}] [expr {$x_last + 0.3}] [expr {$y + 0.6}]
    } else {
        rect m4 [expr {$x_first - 0.3}] [expr {$y - 0.6}] [expr {$x_vref + 0.5}] [expr {$y + 0.6}]
    }

    # both gate straps out to the IREF bus on Metal2
    foreach {low high} {1.075 1.365 -1.365 -1.075} {
        rect m2 [expr {$x_iref - 0.5}] [expr {$y + $low}] $x_first [expr {$y + $high}]
    }
}

# sources on Metal3 columns through every row, joined above and below the array
set y_edge [expr {$rows / 2.0 * $row_pitch}]
for {set k 1} {$k <= $fingers} {incr k 2} {
    set x [expr {$x_first + $k * $pitch}]
    rect m3 [expr {$x - 0.2}] [expr {-$y_edge - 1.8}] [expr {$x + 0.2}] [expr {$y_edge + 1.8}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {($r - ($rows - 1) / 2.0) * $row_pitch}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.735}] [expr {$x + 0.1}] [expr {$y + 0.735}]
    }
}

# VDD bars above and below the array, and the well ties down the right side of the rings. The
# ties stay off the top and bottom ring edges, because a wide Metal1 there comes within 0.22 um
# of the gate straps (M1.e).
foreach sign {-1 1} {
    set inner [expr {$sign * ($y_edge + 0.6)}]
    set outer [expr {$sign * ($y_edge + 1.8)}]
    rect m3 [expr {$x_first - 0.2}] [expr {min($inner, $outer)}] [expr {$ring_x + 1.2}] [expr {max($inner, $outer)}]
}
rect m1 [expr {$ring_x - 0.05}] [expr {-$y_edge - 1.8}] [expr {$ring_x + 1.2}] [expr {$y_edge + 1.8}]
stack 1 3 [expr {$ring_x + 0.2}] [expr {-$y_edge - 1.8}] [expr {$ring_x + 1.2}] [expr {$y_edge + 1.8}]
pin VDD m3 -1 [expr {$y_edge + 0.6}] 1 [expr {$y_edge + 1.8}]

# IREF and VREF buses
stack 2 4 [expr {$x_iref - 0.5}] [expr {-$y_edge + 0.2}] [expr {$x_iref + 0.5}] [expr {$y_edge - 0.2}]
pin IREF m4 [expr {$x_iref - 0.5}] -1 [expr {$x_iref + 0.5}] 1

# VREF string below the array on its right, the same rppd unit and ring as the replica tail.
# The units run in series from the right: VREF in at the top of the last unit, VSS out at the
# bottom of the first one through the ring.
lassign [extent $ref_cell] ref_x ref_y
set unit [expr {$ref_w + 0.48}]
set x_ref [expr {$x_last - $ref_x}]
set y_ref [expr {-$y_edge - 4.0 - $ref_y}]
place $ref_cell $x_ref $y_ref
set head_low [expr {$ref_l / 2 + 0.095}]
set head_high [expr {$ref_l / 2 + 0.385}]
for {set u 0} {$u < $ref_units - 1} {incr u} {
    set x1 [expr {$x_ref + ($u - ($ref_units - 1) / 2.0) * $unit - $ref_w / 2 + 0.02}]
    set x2 [expr {$x1 + $unit + $ref_w - 0.04}]
    set sign [expr {$u % 2 == 0 ? 1 : -1}]
    set ya [expr {$y_ref + $sign * $head_low}]
    set yb [expr {$y_ref + $sign * $head_high}]
    rect m1 $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}
set x0 [expr {$x_ref - ($ref_units - 1) / 2.0 * $unit}]
rect m1 [expr {$x0 - $ref_w / 2 + 0.02}] [expr {$y_ref - $ref_y - 0.08}] [expr {$x0 + $ref_w / 2 - 0.02}] [expr {$y_ref - $head_low}]
set x4 [expr {$x_ref + ($ref_units - 1) / 2.0 * $unit}]
set y_head [expr {$y_ref + $head_low}]
rect m2 [expr {$x4 - 0.8}] $y_head [expr {$x4 + 0.8}] [expr {$y_ref + $ref_y - 0.3}]
stack 2 4 [expr {$x4 - 0.8}] [expr {$y_head + 0.25}] [expr {$x4 + 0.8}] [expr {$y_ref + $ref_y - 0.3}]
rect m4 [expr {$x4 - 0.8}] [expr {$y_head + 0.1}] [expr {$x_vref + 0.5}] [expr {$y_ref + $ref_y - 0.3}]
rect m4 [expr {$x_vref - 0.5}] [expr {$y_head + 0.1}] [expr {$x_vref + 0.5}] [expr {$y_edge - 0.2}]
pin VREF m4 [expr {$x_vref - 0.5}] -1 [expr {$x_vref + 0.5}] 1
pin VSS m1 [expr {$x_ref - 0.5}] [expr {$y_ref - $ref_y - 0.08}] [expr {$x_ref + 0.5}] [expr {$y_ref - $ref_y + 0.08}]

finish iref_dist
