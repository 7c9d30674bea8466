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

# tail column between the halves of both rows, base feed below it
lassign [tail_column $tail_cell $tail_w $tail_l $tail_units bottom] hw col_top col_bottom
base_feed $base_cell $base_l $col_bottom

# two HBT rows, each common-base device over its common-emitter device
set xs(P) {}
set xs(N) {}
foreach device [hbt_row $hw $pitch $left] {
    lassign $device x side
    lappend xs($side) $x
    if {$side eq "P"} {
        set mid $y_xp; set c $y_cp
        common_emitter $x P $y_xp $y_bp $y_ep
    } else {
        set mid $y_xn; set c $y_cn
        common_emitter $x N $y_xn $y_bn $y_en
    }

    # common base: emitter down to the middle node on Metal4, base down to VCAS, collector up
    place npn13G2 $x $row_cb
    set x1 [expr {$x - 0.4}]
    set x2 [expr {$x + 0.4}]
    stack 2 4 [expr {$x - 0.6}] [expr {$row_cb - 0.6}] [expr {$x + 0.6}] [expr {$row_cb + 0.6}]
    rect m4 $x1 [lindex $mid 0] $x2 $row_cb
    stack 3 4 $x1 [lindex $mid 0] $x2 [lindex $mid 1]
    rect m1 $x1 [lindex $y_vcas 0] $x2 [expr {$row_cb - 1.05}]
    stack 1 3 $x1 [lindex $y_vcas 0] $x2 [lindex $y_vcas 1]
    rect m1 $x1 [expr {$row_cb + 1.05}] $x2 [lindex $c 1]
    stack 1 3 $x1 [lindex $c 0] $x2 [lindex $c 1]
}
lassign [span $xs(P)] p_first p_last
lassign [span $xs(N)] n_first n_last

# neutralization over the column: XCNEUTP from XP to BN on the left, XCNEUTN from XN to BP
# on the right, mirror images of each other
set x_cap 3.3
set y_cap 0.2
set tm1_top [expr {[lindex $y_xn 1] + 0.3}]
foreach {x_c c b} [list -$x_cap $y_xp $y_bn $x_cap $y_xn $y_bp] {
    neutralization $cap_cell $x_c $y_cap $tm1_top $c $b [lindex $y_bn 0]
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
bus m3 $y_xp $p_first $p_last
bus m3 $y_xn $n_first $n_last
bus m3 $y_bp $p_first $p_last
bus m3 $y_bn $n_first $n_last
bus m3 $y_vcas $p_first $n_last
bus m3 $y_cp $p_first $p_last
bus m3 $y_cn $n_first $n_last
bus m4 $y_ep $p_first $p_last
bus m4 $y_en $n_first $n_last

pin CP m3 -1 [lindex $y_cp 0] 1 [lindex $y_cp 1]
pin CN m3 -1 [lindex $y_cn 0] 1 [lindex $y_cn 1]
pin BP m3 -1 [lindex $y_bp 0] 1 [lindex $y_bp 1]
pin BN m3 -1 [lindex $y_bn 0] 1 [lindex $y_bn 1]
pin EP m4 -1 [lindex $y_ep 0] 1 [lindex $y_ep 1]
pin EN m4 -1 [lindex $y_en 0] 1 [lindex $y_en 1]
pin VCAS m3 -3 [lindex $y_vcas 0] -1 [lindex $y_vcas 1]

finish lna_stage2
