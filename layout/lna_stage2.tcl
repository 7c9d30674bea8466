# Fogwend cascode stage: common-emitter pair under a common-base pair, cross-coupled
# neutralization, VCAS decoupling, tail and base rppd

set cneut 1.31
set ccas 25.77
set tail_w 2.0
set tail_l 4.4
set tail_units 16
set base_w 4.0
set base_l 1.2
set pitch 5.8
set left {P N N P}

source [file join [file dirname [info script]] draw.tcl]

cellname create lna_stage2
load lna_stage2
set tail_cell [rppd $tail_w $tail_l [expr {$tail_units / 4}]]
set base_cell [rppd $base_w $base_l 1]
set cap_cell [cmim $cneut]
set cas_cell [cmim $ccas]

# tracks (y): base buses under the common-emitter row, the middle nodes and VCAS between
# the rows, the outputs above the common-base row
set row_cb 12.0
set y_xp {4.3 5.1}
set y_xn {6.3 7.1}
set y_vcas {8.5 9.3}
set y_bp {-4.7 -3.9}
set y_bn {-6.9 -6.1}
set y_ep {1.3 2.1}
set y_en {-2.1 -1.3}
set y_cp [list [expr {$row_cb + 4.3}] [expr {$row_cb + 5.1}]]
set y_cn [list [expr {$row_cb + 6.5}] [expr {$row_cb + 7.3}]]

# tail column between the halves of both rows, blocks sharing their guard rings
lassign [extent $tail_cell] ring_x ring_y
set hw [expr {$ring_x + 0.18}]
set hh [expr {$ring_y + 0.18}]
set block [expr {2 * $ring_y}]
set unit [expr {$tail_w + 0.48}]
set per_block [expr {$tail_units / 4}]
for {set k 0} {$k < 4} {incr k} {
    set y [expr {0.2 + ($k - 1.5) * $block}]
    place $tail_cell 0 $y
    rect m2 [expr {-$hw + 0.11}] [expr {$y + $tail_l / 2 + 0.055}] [expr {$hw - 0.81}] [expr {$y + $tail_l / 2 + 0.425}]
    for {set u 0} {$u < $per_block} {incr u} {
        set x [expr {($u - ($per_block - 1) / 2.0) * $unit}]
        rect m1 [expr {$x - $tail_w / 2 + 0.02}] [expr {$y - $hh + 0.1}] [expr {$x + $tail_w / 2 - 0.02}] [expr {$y - $tail_l / 2 - 0.095}]
    }
}
set col_top [expr {0.2 + 1.5 * $block + $hh}]
set col_bottom [expr {0.2 - 1.5 * $block - $hh}]
rect m2 [expr {-$hw + 0.11}] [expr {$col_bottom + 0.5}] [expr {-$hw + 0.51}] [expr {$col_top - 0.5}]
pin TAIL m2 [expr {-$hw + 0.11}] -0.2 [expr {-$hw + 0.51}] 0.2
pin VSS m1 -0.5 [expr {$col_bottom + 0.1}] 0.5 [expr {$col_bottom + 0.26}]

# base feed resistor below the column, its ring tied to the column's
lassign [extent $base_cell] base_x base_y
set base_hh [expr {$base_y + 0.18}]
set yb [expr {$col_bottom - 1.0 - $base_hh}]
place $base_cell 0 $yb
rect m1 -0.3 [expr {$yb + $base_hh - 0.26}] 0.3 [expr {$col_bottom + 0.26}]
pin BCT m2 -0.5 [expr {$yb + $base_l / 2 + 0.055}] 0.5 [expr {$yb + $base_l / 2 + 0.425}]
pin VB m2 -0.5 [expr {$yb - $base_l / 2 - 0.425}] 0.5 [expr {$yb - $base_l / 2 - 0.055}]

# two HBT rows: the right half mirrors the left with P and N exchanged, and each
# common-base device sits over its common-emitter device
set devices {}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$hw + 1.0 + 3.35 + (3 - $k) * $pitch}]
    set side [lindex $left $k]
    lappend devices [list -$x $side] [list $x [expr {$side eq "P" ? "N" : "P"}]]
}
set xs(P) {}
set xs(N) {}
foreach device $devices {
    lassign $device x side
    lappend xs($side) $x
    place npn13G2 $x 0
    place npn13G2 $x $row_cb
    if {$side eq "P"} {
        set mid $y_xp; set c $y_cp; set b $y_bp; set e $y_ep
    } else {
        set mid $y_xn; set c $y_cn; set b $y_bn; set e $y_en
    }
    set x1 [expr {$x - 0.4}]
    set x2 [expr {$x + 0.4}]

    # common emitter: collector up to the middle node, base down, emitter to its Metal4 bus
    rect m1 $x1 1.05 $x2 [lindex $mid 1]
    stack 1 3 $x1 [lindex $mid 0] $x2 [lindex $mid 1]
    rect m1 $x1 [lindex $b 0] $x2 -1.05
    stack 1 3 $x1 [lindex $b 0] $x2 [lindex $b 1]
    stack 2 3 [expr {$x - 0.6}] -0.6 [expr {$x + 0.6}] 0.6
    if {$side eq "P"} {
        rect m3 $x1 0 $x2 [lindex $e 1]
    } else {
        rect m3 $x1 [lindex $e 0] $x2 0
    }
    stack 3 4 $x1 [lindex $e 0] $x2 [lindex $e 1]

    # common base: emitter down to the middle node on Metal4, base down to VCAS, collector up
    stack 2 4 [expr {$x - 0.6}] [expr {$row_cb - 0.6}] [expr {$x + 0.6}] [expr {$row_cb + 0.6}]
    rect m4 $x1 [lindex $mid 0] $x2 $row_cb
    stack 3 4 $x1 [lindex $mid 0] $x2 [lindex $mid 1]
    rect m1 $x1 [lindex $y_vcas 0] $x2 [expr {$row_cb - 1.05}]
    stack 1 3 $x1 [lindex $y_vcas 0] $x2 [lindex $y_vcas 1]
    rect m1 $x1 [expr {$row_cb + 1.05}] $x2 [lindex $c 1]
    stack 1 3 $x1 [lindex $c 0] $x2 [lindex $c 1]
}
proc span {values} {
    set sorted [lsort -real $values]
    list [lindex $sorted 0] [lindex $sorted end]
}
lassign [span $xs(P)] p_first p_last
lassign [span $xs(N)] n_first n_last

# neutralization over the column: XCNEUTP from XP to BN on the left, XCNEUTN from XN to BP
# on the right. Both straps reach the outer tracks, so the two sides are mirror images.
set plate [expr {$cneut / 2 + 0.6}]
set x_cap 3.3
set y_cap 0.2
set tm1_top [expr {[lindex $y_xn 1] + 0.3}]
foreach {x_c c b} [list -$x_cap $y_xp $y_bn $x_cap $y_xn $y_bp] {
    place $cap_cell $x_c $y_cap
    rect m6 [expr {$x_c - 0.82}] $y_cap [expr {$x_c + 0.82}] $tm1_top
    rect m5 [expr {$x_c - 0.5}] [lindex $y_bn 0] [expr {$x_c + 0.5}] $y_cap
    stack 3 6 [expr {$x_c - 0.5}] [lindex $c 0] [expr {$x_c + 0.5}] [lindex $c 1]
    stack 3 5 [expr {$x_c - 0.5}] [lindex $b 0] [expr {$x_c + 0.5}] [lindex $b 1]
}

# VCAS decoupling above the outputs, the two plates side by side on the axis; VCAS rises
# on TopMetal1 from the middle of its bus, and the bottom plates drop to the column's ring
set cas_half [expr {$ccas / 2 + 0.6}]
set y_cas [expr {[lindex $y_cn 1] + 1.2 + $cas_half}]
place $cas_cell -$cas_half $y_cas
place $cas_cell $cas_half $y_cas
stack 3 6 -0.5 [lindex $y_vcas 0] 0.5 [lindex $y_vcas 1]
set plate_top [expr {$ccas / 2}]
rect m6 -0.82 [expr {[lindex $y_vcas 0] - 0.3}] 0.82 [expr {$y_cas - $plate_top}]
rect m6 -1.6 [expr {$y_cas - $plate_top}] 1.6 [expr {$y_cas + $plate_top}]
foreach x {-3.0 3.0} {
    rect m1 [expr {$x - 0.5}] [expr {$col_top - 0.26}] [expr {$x + 0.5}] [expr {$col_top + 0.6}]
    stack 1 5 [expr {$x - 0.5}] [expr {$col_top - 0.1}] [expr {$x + 0.5}] [expr {$col_top + 0.6}]
    rect m5 [expr {$x - 0.5}] [expr {$col_top - 0.1}] [expr {$x + 0.5}] [expr {$y_cas - $cas_half + 0.5}]
}

# buses
rect m3 [expr {$p_first - 0.4}] [lindex $y_xp 0] [expr {$p_last + 0.4}] [lindex $y_xp 1]
rect m3 [expr {$n_first - 0.4}] [lindex $y_xn 0] [expr {$n_last + 0.4}] [lindex $y_xn 1]
rect m3 [expr {$p_first - 0.4}] [lindex $y_bp 0] [expr {$p_last + 0.4}] [lindex $y_bp 1]
rect m3 [expr {$n_first - 0.4}] [lindex $y_bn 0] [expr {$n_last + 0.4}] [lindex $y_bn 1]
rect m3 [expr {$p_first - 0.4}] [lindex $y_vcas 0] [expr {$n_last + 0.4}] [lindex $y_vcas 1]
rect m3 [expr {$p_first - 0.4}] [lindex $y_cp 0] [expr {$p_last + 0.4}] [lindex $y_cp 1]
rect m3 [expr {$n_first - 0.4}] [lindex $y_cn 0] [expr {$n_last + 0.4}] [lindex $y_cn 1]
rect m4 [expr {$p_first - 0.4}] [lindex $y_ep 0] [expr {$p_last + 0.4}] [lindex $y_ep 1]
rect m4 [expr {$n_first - 0.4}] [lindex $y_en 0] [expr {$n_last + 0.4}] [lindex $y_en 1]

pin CP m3 -1 [lindex $y_cp 0] 1 [lindex $y_cp 1]
pin CN m3 -1 [lindex $y_cn 0] 1 [lindex $y_cn 1]
pin BP m3 -1 [lindex $y_bp 0] 1 [lindex $y_bp 1]
pin BN m3 -1 [lindex $y_bn 0] 1 [lindex $y_bn 1]
pin EP m4 -1 [lindex $y_ep 0] 1 [lindex $y_ep 1]
pin EN m4 -1 [lindex $y_en 0] 1 [lindex $y_en 1]
pin VCAS m3 -3 [lindex $y_vcas 0] -1 [lindex $y_vcas 1]

finish lna_stage2
