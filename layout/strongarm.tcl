# StrongARM comparator: unit devices in rows about x = 0, NOR latch and clock inverter on the right

source [file join [file dirname [info script]] draw.tcl]
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
cellname create strongarm
load strongarm
set pair [mos sg13_lv_pmos 2 0.5]
set tail [mos sg13_lv_pmos 2 0.26]
set latch_n [mos sg13_lv_nmos 2 1]
set reset [mos sg13_lv_nmos 1 0.5]
foreach cell [list $pair $tail $latch_n $reset] {
    set ring($cell) [extent $cell]
}
load strongarm

# Every unit is 2 um wide (1 um for the resets), in a ring of its own, so every unit sees the
# same surroundings and no row needs dummies at its ends. Each pattern of eight is
# common-centroid along its row, and the input pair's four rows alternate it, so INP and INN
# share their centroid in both axes. The right half of every row is the left half mirrored with A and B exchanged, and
# those units are placed flipped, so the XP side is the mirror image of the XN side.
# Units: A and B with gate, drain and source
set pair_units {A {INP XN TAIL} B {INN XP TAIL}}
set latch_p_units {A {OUTP OUTN XN} B {OUTN OUTP XP}}
set latch_n_units {A {OUTP OUTN VSS} B {OUTN OUTP VSS}}
set pattern {A B B A B A A B}
set pattern_swapped {B A A B A B B A}
set checker {A B A B}
set checker_swapped {B A B A}

# rows top to bottom: cell, units, order, body tab net (or none), strap nets on the tracks below
# and gate nets on the tracks above, in track order. Each strap group is mirrored about its
# middle and closed by a quiet net (TAIL, VDD, VSS) on both ends. Rows come in pairs where the
# second is the first with every P and N net exchanged (gates, straps and units), so that OUTP
# and OUTN, XP and XN, INP and INN couple alike to the rest. A strap goes to the lower track of
# a net that has two.
# The NMOS latch is split into two rows of four for this, which puts its A and B units on a
# checkerboard. The extra VDD under the input pair gives the first latch row the same quiet
# neighbour as the second, because a TAIL track there coupled to OUTP alone.
set rows [list \
    [list $tail {L {CLKB TAIL VDD} R {CLKB TAIL VDD}} {L R} VDD {VDD TAIL} {CLKB}] \
    [list $pair $pair_units $pattern {} {TAIL XN XP TAIL} {INP INN}] \
    [list $pair $pair_units $pattern_swapped {} {TAIL XP XN TAIL} {INN INP}] \
    [list $pair $pair_units $pattern_swapped {} {TAIL XN XP TAIL} {INP INN}] \
    [list $pair $pair_units $pattern {} {TAIL XP XN TAIL VDD} {INN INP}] \
    [list $pair $latch_p_units $pattern {} {VDD XN OUTN OUTP XP VDD} {OUTP OUTN}] \
    [list $pair $latch_p_units $pattern_swapped {} {VDD XP OUTP OUTN XN VDD} {OUTN OUTP}] \
    [list $latch_n $latch_n_units $checker VSS {VSS OUTN OUTP VSS} {OUTP OUTN}] \
    [list $latch_n $latch_n_units $checker_swapped VSS {VSS OUTP OUTN VSS} {OUTN OUTP}] \
    [list $reset {X {CLKB XN VSS} O {CLKB OUTN VSS} P {CLKB OUTP VSS} Y {CLKB XP VSS}} {X O P Y} VSS \
        {VSS XN OUTN VSS OUTP XP VSS} {CLKB}] \
]
set reset_row 9

# Risers on Metal5 beside the rows, from the axis outwards. TAIL, CLKB and VSS have one on
# each side, so the two halves load them alike.
set left_risers {XN OUTN INP TAIL CLKB VSS}
set right_risers {XP OUTP INN TAIL CLKB VSS}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {10.5 + 0.9 * $k}]
    set riser(L,[lindex $left_risers $k]) -$x
    set riser(R,[lindex $right_risers $k]) $x
}
set x_cells [expr {$riser(R,VSS) + 1.5}]

# track heights: each row's gate tracks 0.6 um apart above its ring, its strap tracks below
array set length [list $pair 0.5 $tail 0.26 $latch_n 1.0 $reset 0.5]
set pitch 0.6
set y 0.0
set tracks {}
set centres {}
set r 0
foreach row $rows {
    lassign $row cell units order body straps gates
    lassign $ring($cell) ring_x ring_y
    set y [expr {$y - $pitch * ([llength $gates] + 1)}]
    set k 0
    foreach net $gates {
        set gate_at($r,$net) [expr {$y + $pitch * ([llength $gates] - $k)}]
        lappend tracks $net $gate_at($r,$net) m3
        incr k
    }
    set y [expr {$y - $ring_y}]
    lappend centres $y
    set y [expr {$y - $ring_y}]
    foreach net $straps {
        set y [expr {$y - $pitch}]
        set strap_at($r,$net) $y
        lappend tracks $net $y m4
    }
    incr r
}

# units, each gate up to its track and each strap down to its track, body tabs at the row ends
set r 0
foreach row $rows y_row $centres {
    lassign $row cell units order body straps gates
    lassign $ring($cell) ring_x ring_y
    set count [llength $order]
    set sd [mos_sd $length($cell)]
    set gate [mos_gate $ring_y]

    # Every strap runs on Metal3 down to the row's lowest strap track, past its own, so that each
    # net crosses the same tracks whatever its place in the group.
    set y_low 0
    foreach unit $order {
        foreach net [lrange [dict get $units $unit] 1 2] {
            set y_low [expr {min($y_low, $strap_at($r,$net))}]
        }
    }

    set k 0
    foreach unit $order {
        set x [expr {(2 * $k - $count + 1) * $ring_x}]
        lassign [dict get $units $unit] net_g net_d net_s
        if {$x < 0} {
            place $cell $x $y_row
            set sign 1
        } else {
            place_flipped $cell $x $y_row
            set sign -1
        }
        gate_to $x $y_row $gate $gate_at($r,$net_g)
        foreach {side net} [list -1 $net_d 1 $net_s] {
            set x_strap [expr {$x + $side * $sign * $sd}]
            strap_to $x_strap $y_row $strap_at($r,$net)
            wire_y m3 $x_strap $strap_at($r,$net) $y_low
        }
        incr k
    }
    if {$body ne ""} {
        set half [expr {$count * $ring_x}]
        foreach x [list -$half $half] {
            strap_to $x $y_row $strap_at($r,$body) 1
        }
    }
    incr r
}

# The PMOS rings of the pair and latch rows are tied by Metal1 along their outer edges, which
# meets every VDD track.
set pmos_half [expr {8 * [lindex $ring($pair) 0]}]
set vdd_tracks {}
foreach {net y_track layer} $tracks {
    if {$net eq "VDD"} {
        lappend vdd_tracks $y_track
    }
}
lassign [span $vdd_tracks] y_vdd_low y_vdd
foreach sign {-1 1} {
    mirrored $sign rect m1 [expr {$pmos_half - 0.08}] [expr {$y_vdd_low - 0.2}] [expr {$pmos_half + 0.22}] [expr {$y_vdd + 0.2}]
    foreach y_track $vdd_tracks {
        via_at 1 4 [expr {$sign * ($pmos_half + 0.07)}] $y_track 0.2
    }
}

# NOR latch and clock inverter right of the risers, with VDD level with the lower latch row.
# XNORQB is flipped, so the Q and QB pins of the two NORs face each other.
set y_cells [expr {[lindex $centres 6] - 3.78}]
set x_inv $x_cells
set x_norq [expr {$x_inv + 1.44}]
set x_norqb [expr {$x_norq + 1.92}]
place sg13g2_inv_1 $x_inv $y_cells
place sg13g2_nor2_1 $x_norq $y_cells
place_flipped sg13g2_nor2_1 $x_norqb $y_cells
set y_pins [expr {$y_cells + 1.685}]
rect m1 [expr {$pmos_half + 0.22}] [expr {$y_cells + 3.56}] $x_inv [expr {$y_cells + 4.0}]
rect m1 $riser(R,VSS) [expr {$y_cells - 0.22}] $x_inv [expr {$y_cells + 0.22}]
via_at 1 5 $riser(R,VSS) $y_cells 0.2
lappend tracks VSS $y_cells m1

# CLK in, CLKB out to its right riser
pin CLK m1 [expr {$x_inv + 0.31}] [expr {$y_cells + 1.52}] [expr {$x_inv + 0.625}] [expr {$y_cells + 1.85}]
set y_clkb [expr {$y_cells + 2.9}]
via_at 1 2 [expr {$x_inv + 0.97}] $y_clkb
wire_x m2 $riser(R,CLKB) [expr {$x_inv + 0.97}] $y_clkb
via_at 2 5 $riser(R,CLKB) $y_clkb 0.2
lappend tracks CLKB $y_clkb m2

# Q on Metal2 from XNORQ's output to XNORQB's B input, QB on Metal3 the other way
set x_q [expr {$x_norq + 1.41}]
set x_qb [expr {$x_norqb + 0.51}]
set y_q [expr {$y_cells + 2.45}]
set x_jog [expr {$x_norq + 1.92}]
via_at 1 2 $x_q $y_q
wire_x m2 $x_q $x_jog $y_q
wire_y m2 $x_jog $y_q $y_pins
wire_x m2 $x_jog $x_qb $y_pins
via_at 1 2 $x_qb $y_pins
pin Q m2 [expr {$x_q - 0.15}] [expr {$y_q - 0.15}] [expr {$x_q + 0.15}] [expr {$y_q + 0.15}]
set y_qb [expr {$y_cells + 2.95}]
via_at 1 3 $x_qb $y_qb
rect m2 [expr {$x_qb - 0.15}] $y_qb [expr {$x_qb + 0.15}] [expr {$y_qb + 0.35}]
wire_x m3 $x_qb $x_q $y_qb
wire_y m3 $x_q $y_qb $y_pins
via_at 1 3 $x_q $y_pins
rect m2 [expr {$x_q - 0.15}] [expr {$y_pins - 0.45}] [expr {$x_q + 0.15}] $y_pins
pin QB m3 [expr {$x_qb - 0.15}] [expr {$y_qb - 0.15}] [expr {$x_qb + 0.15}] [expr {$y_qb + 0.15}]

# OUTN and OUTP reach the NOR inputs from the reset row on Metal4 and up on Metal5. Both runs
# are drawn to the far input and down to the lower track, so OUTN carries a dummy end on each.
set x_outn [expr {$x_norq + 0.515}]
set x_outp [expr {$x_norqb + 1.405}]
set y_bottom $strap_at($reset_row,OUTP)
foreach {net x} [list OUTN $x_outn OUTP $x_outp] {
    set y_track $strap_at($reset_row,$net)
    via_at 1 5 $x $y_pins
    foreach layer {m2 m3 m4} {
        rect $layer [expr {$x - 0.15}] [expr {$y_pins - 0.5}] [expr {$x + 0.15}] $y_pins
    }
    wire_y m5 $x $y_pins $y_bottom
    via_at 4 5 $x $y_track
    wire_x m4 $riser(L,OUTN) $x_outp $y_track
}

# tracks out to their risers, and each riser over the span of its net's tracks
foreach {net y_track layer} $tracks {
    lappend spans($net) $y_track
    if {$layer eq "m1" || $layer eq "m2"} {
        continue
    }
    set x1 [expr {[info exists riser(L,$net)] ? $riser(L,$net) : -10.0}]
    set x2 [expr {[info exists riser(R,$net)] ? $riser(R,$net) : 10.0}]
    wire_x $layer $x1 $x2 $y_track
    set half [expr {$layer eq "m3" ? 0.2 : 0.15}]
    foreach side {L R} {
        if {[info exists riser($side,$net)]} {
            via_at [string index $layer 1] 5 $riser($side,$net) $y_track $half
        }
    }
}
foreach side {L R} {
    foreach net [expr {$side eq "L" ? $left_risers : $right_risers}] {
        lassign [span $spans($net)] y1 y2
        set x $riser($side,$net)
        wire_y m5 $x $y1 $y2
        if {$net in {INP INN VSS} && ($side eq "R" || $net eq "INP")} {
            pin $net m5 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
        }
    }
}
pin VDD m1 [expr {$pmos_half - 0.08}] [expr {$y_vdd - 0.15}] [expr {$pmos_half + 0.22}] [expr {$y_vdd + 0.15}]

finish strongarm
