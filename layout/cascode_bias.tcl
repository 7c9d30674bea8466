# Fogwend cascode base divider: switched rppd divider of VDDH, diode npn, standby holders

set switch_w 25
set switch_l 0.5
set switch_fingers 4
set finger_pitch 0.88
set divider_w 1.0
set top_l 9.72
set bottom_l 9.04
set hold_w 0.5
set hold_top_l 22.835
set hold_top_units 6
set hold_bottom_l 22.3
set hold_bottom_units 10
set ccomp 32.0

source [file join [file dirname [info script]] draw.tcl]
cellname create cascode_bias
load cascode_bias
set switch [magic::gencell_makecell sg13g2::sg13_hv_pmos w $switch_w l $switch_l nf $switch_fingers \
    guard 1 conn_gates 1 viagate 100 viasrc 90 viadrn 90]
set top_cell [rppd $divider_w $top_l 1]
set bottom_cell [rppd $divider_w $bottom_l 1]
set hold_top [magic::gencell_makecell sg13g2::rhigh w $hold_w l $hold_top_l nx $hold_top_units bar 0 guard 1]
set hold_bottom [magic::gencell_makecell sg13g2::rhigh w $hold_w l $hold_bottom_l nx $hold_bottom_units bar 0 guard 1]
set hold_switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.5 nf 1 guard 1]
set cap_cell [cmim $ccomp]
lassign [extent $switch] sw_x sw_y

# The two switches side by side on one shared ring, MPTOP left and MPBOTTOM right, each wired
# the same way: even columns down to its rppd, odd columns up. MPBOTTOM's source is its even
# columns, since the divider node LOW takes the place of MPTOP's drain.
set half_span [expr {$switch_fingers / 2.0 * $finger_pitch}]
set strap_up {4.0 10.0}
set strap_down {-10.0 -4.0}
foreach sign {-1 1} {
    set x0 [expr {$sign * $sw_x}]
    place $switch $x0 0
    mirrored $sign rect m3 [expr {$sw_x - $half_span - 0.2}] [lindex $strap_up 0] [expr {$sw_x + $half_span + 0.2}] [lindex $strap_up 1]
    mirrored $sign rect m3 [expr {$sw_x - $half_span - 0.2}] [lindex $strap_down 0] [expr {$sw_x + $half_span + 0.2}] [lindex $strap_down 1]
    for {set k 0} {$k <= $switch_fingers} {incr k} {
        set x [expr {$x0 + ($k - $switch_fingers / 2.0) * $finger_pitch}]
        set strap [expr {$k % 2 ? $strap_up : $strap_down}]
        rect via2 [expr {$x - 0.1}] [expr {[lindex $strap 0] + 0.05}] [expr {$x + 0.1}] [expr {[lindex $strap 1] - 0.05}]
    }
}

# shared gate straps, SH above
set gate_low [expr {$switch_w / 2.0 + 0.075}]
set gate_high [expr {$switch_w / 2.0 + 0.365}]
foreach sign {-1 1} {
    set low [expr {$sign * $gate_low}]
    set high [expr {$sign * $gate_high}]
    rect m2 [expr {-$sw_x - $half_span}] [expr {min($low, $high)}] [expr {$sw_x + $half_span}] [expr {max($low, $high)}]
}
rect m2 -0.5 $gate_low 0.5 [expr {$sw_y + 1.5}]
pin SH m2 -0.5 [expr {$sw_y + 0.9}] 0.5 [expr {$sw_y + 1.5}]

# RTOP under MPTOP and RBOTTOM under MPBOTTOM, top heads level, both bottoms to VCAS
lassign [extent $top_cell] res_x top_y
lassign [extent $bottom_cell] res_x bottom_y
set y_heads [expr {-$sw_y - 2.0 - $top_y + $top_l / 2}]
set y_vcas {-31.2 -30.2}
foreach sign {-1 1} cell [list $top_cell $bottom_cell] l [list $top_l $bottom_l] {
    set x0 [expr {$sign * $sw_x}]
    set y0 [expr {$y_heads - $l / 2}]
    place $cell $x0 $y0
    set head_low [expr {$l / 2 + 0.105}]
    set head_high [expr {$l / 2 + 0.375}]
    rect via2 [expr {$x0 - 0.3}] [expr {$y0 + $head_low}] [expr {$x0 + 0.3}] [expr {$y0 + $head_high}]
    rect m3 [expr {$x0 - 0.4}] [expr {$y0 + $head_low - 0.05}] [expr {$x0 + 0.4}] [lindex $strap_down 0]
    rect via2 [expr {$x0 - 0.3}] [expr {$y0 - $head_high}] [expr {$x0 + 0.3}] [expr {$y0 - $head_low}]
    rect m3 [expr {$x0 - 0.4}] [lindex $y_vcas 0] [expr {$x0 + 0.4}] [expr {$y0 - $head_low + 0.05}]
}

# VDDH: the left switch's odd columns and the shared ring, tied down the ring's left side
set x_tie [expr {-2 * $sw_x - 1.0}]
rect m1 [expr {$x_tie - 0.5}] -10.0 [expr {-2 * $sw_x + 0.05}] 10.0
stack 1 3 [expr {$x_tie - 0.5}] -10.0 [expr {$x_tie + 0.3}] 10.0
rect m3 [expr {$x_tie - 0.5}] [lindex $strap_up 0] [expr {-$sw_x}] [lindex $strap_up 1]
set y_vddh {14.0 15.0}
rect m3 [expr {$x_tie - 0.5}] -10.0 [expr {$x_tie + 0.3}] [lindex $y_vddh 1]

# RHOLDBOTTOM left of the switches and RHOLDTOP beyond it, each a row of straight rhigh units
# in series, so no bend adds to the length that LVS reads. Jumpers on Metal2 join the units at
# alternate ends, which leaves both ends of each chain at the top.
lassign [extent $hold_top] top_x hold_top_y
lassign [extent $hold_bottom] bottom_x hold_bottom_y
set x_bottom [expr {$x_tie - 0.5 - 2.0 - $bottom_x}]
set x_top [expr {$x_bottom - $bottom_x - 1.5 - $top_x}]
set unit [expr {$hold_w + 0.48}]
foreach x0 [list $x_top $x_bottom] cell [list $hold_top $hold_bottom] \
        units [list $hold_top_units $hold_bottom_units] l [list $hold_top_l $hold_bottom_l] {
    place $cell $x0 0
    for {set u 0} {$u < $units - 1} {incr u} {
        set x1 [expr {$x0 + ($u - ($units - 1) / 2.0) * $unit - 0.18}]
        set sign [expr {$u % 2 ? 1 : -1}]
        set ya [expr {$sign * ($l / 2 + 0.055)}]
        set yb [expr {$sign * ($l / 2 + 0.425)}]
        rect m2 $x1 [expr {min($ya, $yb)}] [expr {$x1 + $unit + 0.36}] [expr {max($ya, $yb)}]
    }
    set first($cell) [expr {$x0 - ($units - 1) / 2.0 * $unit}]
    set last($cell) [expr {$x0 + ($units - 1) / 2.0 * $unit}]
}

# RHOLDTOP from VDDH, the two chains joined at VCAS, RHOLDBOTTOM to its ring
set x_vddh $first($hold_top)
rect m2 [expr {$x_vddh - 0.18}] [expr {$hold_top_l / 2 + 0.055}] [expr {$x_vddh + 0.18}] [lindex $y_vddh 1]
rect via2 [expr {$x_vddh - 0.1}] [expr {[lindex $y_vddh 0] + 0.1}] [expr {$x_vddh + 0.1}] [expr {[lindex $y_vddh 1] - 0.1}]
rect m3 [expr {$x_vddh - 0.4}] [lindex $y_vddh 0] [expr {$x_tie + 0.3}] [lindex $y_vddh 1]
pin VDDH m3 [expr {$x_vddh - 0.4}] [lindex $y_vddh 0] [expr {$x_vddh + 0.6}] [lindex $y_vddh 1]

set x_join [expr {($x_top + $top_x + $x_bottom - $bottom_x) / 2}]
rect m2 [expr {$last($hold_top) - 0.18}] [expr {$hold_bottom_l / 2 + 0.055}] [expr {$first($hold_bottom) + 0.18}] [expr {$hold_top_l / 2 + 0.425}]
rect via2 [expr {$x_join - 0.2}] [expr {$hold_bottom_l / 2 + 0.105}] [expr {$x_join + 0.2}] [expr {$hold_top_l / 2 + 0.375}]
rect m3 [expr {$x_join - 0.3}] [lindex $y_vcas 0] [expr {$x_join + 0.3}] [expr {$hold_top_l / 2 + 0.425}]

set x_vss $last($hold_bottom)
rect m1 [expr {$x_vss - 0.21}] [expr {$hold_bottom_l / 2 + 0.095}] [expr {$x_vss + 0.21}] $hold_bottom_y
rect m2 [expr {$x_vss - 0.18}] [expr {$hold_bottom_l / 2 + 0.055}] [expr {$x_vss + 0.18}] [expr {$hold_bottom_l / 2 + 0.5}]
pin VSS m1 [expr {$x_bottom - 0.5}] [expr {$hold_bottom_y - 0.08}] [expr {$x_bottom + 0.5}] [expr {$hold_bottom_y + 0.08}]

# QD right of the switches: collector and base joined on Metal1 at its left, up to Metal3 and the
# right switch's odd columns (N)
set x_qd 10.0
set y_qd 7.0
place npn13G2 $x_qd $y_qd
rect m1 [expr {$x_qd - 1.6}] [expr {$y_qd - 1.26}] [expr {$x_qd - 0.7}] [expr {$y_qd + 1.25}]
stack 1 3 [expr {$x_qd - 2.6}] [expr {$y_qd - 0.6}] [expr {$x_qd - 1.6}] [expr {$y_qd + 0.6}]
rect m3 $sw_x [expr {$y_qd - 0.6}] [expr {$x_qd - 1.6}] [expr {$y_qd + 0.6}]

# CCOMP below QD: VB on its Metal5 plate from the emitter, VCAS on TopMetal1 down to the bus
set cap_half [expr {$ccomp / 2 + 0.6}]
set x_cap [expr {2 * $sw_x + 3.0 + $cap_half}]
set y_cap [expr {[lindex $y_vcas 1] + 1.6 + $cap_half}]
place $cap_cell $x_cap $y_cap
set y_via [expr {$y_cap + $cap_half + 0.6}]
stack 2 3 [expr {$x_qd - 0.6}] [expr {$y_qd - 0.6}] [expr {$x_qd + 0.6}] [expr {$y_qd + 0.6}]
rect m3 [expr {$x_qd - 0.6}] $y_via [expr {$x_qd + 0.6}] $y_qd
stack 3 5 [expr {$x_qd - 0.6}] $y_via [expr {$x_qd + 0.6}] [expr {$y_via + 1.0}]
rect m5 [expr {$x_qd - 0.6}] [expr {$y_cap + $cap_half - 1.0}] [expr {$x_qd + 0.6}] [expr {$y_via + 1.0}]
pin VB m3 [expr {$x_qd - 0.6}] [expr {$y_qd - 2.0}] [expr {$x_qd + 0.6}] [expr {$y_qd - 1.4}]
rect m6 [expr {$x_cap - 1.0}] [expr {[lindex $y_vcas 0]}] [expr {$x_cap + 1.0}] $y_cap
stack 3 6 [expr {$x_cap - 1.0}] [lindex $y_vcas 0] [expr {$x_cap + 1.0}] [expr {[lindex $y_vcas 1] + 0.7}]
rect m3 [expr {$x_join - 0.3}] [lindex $y_vcas 0] [expr {$x_cap + 1.0}] [lindex $y_vcas 1]
pin VCAS m3 -0.5 [lindex $y_vcas 0] 0.5 [lindex $y_vcas 1]

# MNHOLD right of QD: drain to N over QD, source to its own ring, STBY on the gate strap
set x_hold [expr {$x_qd + 6.5}]
place $hold_switch $x_hold $y_qd
set x_drain [expr {$x_hold - 0.44}]
rect via2 [expr {$x_drain - 0.1}] [expr {$y_qd - 0.42}] [expr {$x_drain + 0.1}] [expr {$y_qd + 0.42}]
rect m3 [expr {$x_drain - 0.2}] [expr {$y_qd - 0.43}] [expr {$x_drain + 0.2}] [expr {$y_qd + 5.0}]
rect m3 [expr {$x_qd - 2.6}] [expr {$y_qd + 4.0}] [expr {$x_drain + 0.2}] [expr {$y_qd + 5.0}]
rect m3 [expr {$x_qd - 2.6}] [expr {$y_qd - 0.6}] [expr {$x_qd - 1.6}] [expr {$y_qd + 5.0}]
rect m1 [expr {$x_hold + 0.44}] [expr {$y_qd - 0.2}] [expr {$x_hold + 0.95}] [expr {$y_qd + 0.2}]
rect m2 [expr {$x_hold - 0.14}] [expr {$y_qd + 0.575}] [expr {$x_hold + 0.14}] [expr {$y_qd + 2.0}]
rect m2 [expr {$x_hold - 0.14}] [expr {$y_qd - 1.5}] [expr {$x_hold + 0.14}] [expr {$y_qd - 0.575}]
pin STBY m2 [expr {$x_hold - 0.14}] [expr {$y_qd + 1.4}] [expr {$x_hold + 0.14}] [expr {$y_qd + 2.0}]

# VSS on Metal4 over the top, from RHOLDBOTTOM's ring to MNHOLD's, because the hold switch's
# source must not reach the rest of VSS through the substrate alone
set y_vss {16.0 17.0}
set x_ring [expr {$x_hold + 1.4}]
rect m1 [expr {$x_hold + 0.95}] [expr {$y_qd - 0.5}] [expr {$x_ring + 0.5}] [expr {$y_qd + 0.5}]
stack 1 4 [expr {$x_ring - 0.5}] [expr {$y_qd - 0.5}] [expr {$x_ring + 0.5}] [expr {$y_qd + 0.5}]
rect m1 [expr {$x_bottom - 0.5}] [expr {$hold_bottom_y - 0.05}] [expr {$x_bottom + 0.5}] [expr {$hold_bottom_y + 0.9}]
stack 1 4 [expr {$x_bottom - 0.5}] [expr {$hold_bottom_y + 0.2}] [expr {$x_bottom + 0.5}] [expr {$hold_bottom_y + 0.9}]
rect m4 [expr {$x_bottom - 0.5}] [expr {$hold_bottom_y + 0.2}] [expr {$x_bottom + 0.5}] [lindex $y_vss 1]
rect m4 [expr {$x_ring - 0.5}] [expr {$y_qd - 0.5}] [expr {$x_ring + 0.5}] [lindex $y_vss 1]
rect m4 [expr {$x_bottom - 0.5}] [lindex $y_vss 0] [expr {$x_ring + 0.5}] [lindex $y_vss 1]

finish cascode_bias
