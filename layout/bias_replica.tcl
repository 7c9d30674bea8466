# Fogwend replica bias: cascoded turn-around and output mirrors, four replica HBTs on their tail

set unit_w 20
set unit_pitch 2.78
set row_pitch 21.18
set tail_w 2.0
set tail_l 4.4
set hbt_pitch 5.8
set cvb 31.57

source [file join [file dirname [info script]] draw.tcl]
cellname create bias_replica
load bias_replica
set pmos [magic::gencell_makecell sg13g2::sg13_hv_pmos w $unit_w l 0.5 nf 2 \
    guard 1 conn_gates 1 viagate 100 viasrc 90 viadrn 90]
set nmos [magic::gencell_makecell sg13g2::sg13_hv_nmos w $unit_w l 0.5 nf 2 \
    guard 1 conn_gates 1 viagate 100 viasrc 90 viadrn 90]
set tail_cell [rppd $tail_w $tail_l 4]
set base_cell [rppd 4.0 1.2 2]
set hold_cell [rppd 1.0 38.0 1]
# REMIT has no guard ring, because the generator's ring puts its pSD within 0.31 um of the
# rsil's EXTBlock (EXTB.c).
set emitter_cell [magic::gencell_makecell sg13g2::rsil w 30 l 0.5 bar 0 guard 0]
set cap_cell [cmim $cvb]

# A mirror is two rows of 40 um units (two 20 um fingers each, drain, source, drain) on shared
# guard rings: the mirror devices above their own cascodes, unit over unit. The outer columns
# of a unit and of the cascode under it are one node, joined on Metal3, and the cascode's middle
# column is its drain. Units are listed by the slot they take in the row, D for the diode side
# and O for the output side.
# Returns the x of the first and last unit.
proc mirror {cell slots x0 y_mirror} {
    global unit_pitch row_pitch
    set count [llength $slots]
    set y_cascode [expr {$y_mirror - $row_pitch}]
    set x_first [expr {$x0 - ($count - 1) / 2.0 * $unit_pitch}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x_first + $i * $unit_pitch}]
        set side [lindex $slots $i]
        place $cell $x $y_mirror
        place $cell $x $y_cascode

        # outer columns: mirror drain down to cascode source, and on to the side's own
        # Metal5 strap through a Metal4 pad
        set y_pad [expr {$side eq "D" ? -4.0 : -7.0}]
        foreach dx {-0.88 0.88} {
            set xc [expr {$x + $dx}]
            rect m3 [expr {$xc - 0.15}] [expr {$y_cascode - 8.98}] [expr {$xc + 0.15}] [expr {$y_mirror + 8.98}]
            foreach y [list $y_mirror $y_cascode] {
                rect via2 [expr {$xc - 0.1}] [expr {$y - 8.9}] [expr {$xc + 0.1}] [expr {$y + 8.9}]
            }
            set y1 [expr {$y_mirror + $y_pad}]
            rect m4 [expr {$xc - 0.15}] $y1 [expr {$xc + 0.15}] [expr {$y1 + 2.0}]
            rect via3 [expr {$xc - 0.1}] [expr {$y1 + 0.05}] [expr {$xc + 0.1}] [expr {$y1 + 1.95}]
            rect via4 [expr {$xc - 0.1}] [expr {$y1 + 0.05}] [expr {$xc + 0.1}] [expr {$y1 + 1.95}]
        }

        # mirror source up to the supply strap
        rect m3 [expr {$x - 0.15}] [expr {$y_mirror + 1.0}] [expr {$x + 0.15}] [expr {$y_mirror + 8.98}]
        rect via2 [expr {$x - 0.1}] [expr {$y_mirror + 1.05}] [expr {$x + 0.1}] [expr {$y_mirror + 8.9}]
        rect via3 [expr {$x - 0.1}] [expr {$y_mirror + 3.05}] [expr {$x + 0.1}] [expr {$y_mirror + 7.95}]

        # cascode drain to the diode side's strap (upper) or the output's (lower)
        rect m3 [expr {$x - 0.15}] [expr {$y_cascode - 8.98}] [expr {$x + 0.15}] [expr {$y_cascode + 8.98}]
        rect via2 [expr {$x - 0.1}] [expr {$y_cascode - 8.9}] [expr {$x + 0.1}] [expr {$y_cascode + 8.9}]
        set y1 [expr {$y_cascode + ($side eq "D" ? 3.05 : -7.95)}]
        rect via3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y1 + 4.9}]
    }
    set x_last [expr {$x_first + ($count - 1) * $unit_pitch}]
    list $x_first $x_last
}

# straps along a mirror: supply, the two sides' middle nodes, and the cascode drains of the
# diode side (upper) and the output side (lower), each drawn out by a signed reach
proc mirror_straps {x_first x_last y_mirror upper lower} {
    global row_pitch
    set y_cascode [expr {$y_mirror - $row_pitch}]
    set x1 [expr {$x_first - 1.2}]
    set x2 [expr {$x_last + 1.2}]
    rect m4 $x1 [expr {$y_mirror + 3.0}] $x2 [expr {$y_mirror + 8.0}]
    rect m5 $x1 [expr {$y_mirror - 4.0}] $x2 [expr {$y_mirror - 2.0}]
    rect m5 $x1 [expr {$y_mirror - 7.0}] $x2 [expr {$y_mirror - 5.0}]
    foreach reach [list $upper $lower] low {3.0 -8.0} {
        set a [expr {$x1 + min($reach, 0)}]
        set b [expr {$x2 + max($reach, 0)}]
        rect m4 $a [expr {$y_cascode + $low}] $b [expr {$y_cascode + $low + 5.0}]
    }
}

# gate buses over the shared rings, top and bottom of each row, out to one side by reach
proc gate_bus {x_first x_last y reach} {
    set x1 [expr {$x_first - 0.88 - ($reach < 0 ? -$reach : 0)}]
    set x2 [expr {$x_last + 0.88 + ($reach > 0 ? $reach : 0)}]
    foreach {low high} {10.075 10.365 -10.365 -10.075} {
        rect m2 $x1 [expr {$y + $low}] $x2 [expr {$y + $high}]
    }
}

# PMOS mirror, gain 10: 44 slots with the four diode units spread as two mirrored pairs, so
# both sides share one centroid along the row
set p_slots {}
for {set i 0} {$i < 44} {incr i} {
    lappend p_slots [expr {$i in {5 16 27 38} ? "D" : "O"}]
}
set y_pm 0.0
set y_vss {-96.0 -95.0}
set y_pc [expr {$y_pm - $row_pitch}]
lassign [mirror $pmos $p_slots 0 $y_pm] p_first p_last
mirror_straps $p_first $p_last $y_pm -4.0 4.0
gate_bus $p_first $p_last $y_pm -4.0
gate_bus $p_first $p_last $y_pc 4.0

# VDDH on the mirror's supply strap, tied to the shared ring down its right side
set x_ring [expr {$p_last + 1.39}]
rect m1 [expr {$x_ring - 0.05}] [expr {$y_pc - 9.0}] [expr {$x_ring + 1.2}] [expr {$y_pm + 9.0}]
stack 1 4 [expr {$x_ring + 0.2}] [expr {$y_pm + 3.0}] [expr {$x_ring + 1.2}] [expr {$y_pm + 8.0}]
rect m4 [expr {$p_last + 1.2}] [expr {$y_pm + 3.0}] [expr {$x_ring + 1.2}] [expr {$y_pm + 8.0}]
pin VDDH m4 -1 [expr {$y_pm + 3.0}] 1 [expr {$y_pm + 8.0}]

# NMOS turn-around, gain 4: ten slots, the two diode units mirrored about the middle
set n_slots {O O D O O O O D O O}
set y_nm -46.36
set y_nc [expr {$y_nm - $row_pitch}]
lassign [mirror $nmos $n_slots -45.0 $y_nm] n_first n_last
set x_pg [expr {$p_first - 4.73}]
set x_idac [expr {$n_last + 2.9}]
set x_vcn [expr {$x_idac + 2.5}]
mirror_straps $n_first $n_last $y_nm [expr {$x_idac + 0.4 - $n_last - 1.2}] [expr {$x_pg - 0.4 - $n_first + 1.2}]
gate_bus $n_first $n_last $y_nm [expr {$x_idac + 0.3 - $n_last - 0.88}]
gate_bus $n_first $n_last $y_nc [expr {$x_vcn + 0.3 - $n_last - 0.88}]

# PG riser on the left: the PMOS gates, its diode-side cascode drain, the NMOS output cascode
stack 2 4 [expr {$x_pg - 0.4}] [expr {$y_nc - 8.0}] [expr {$x_pg + 0.4}] [expr {$y_pm + 10.365}]

# IDAC riser right of the NMOS rows, on Metal3 and Metal4 so the VCN buses pass under it
stack 3 4 [expr {$x_idac - 0.4}] [expr {$y_nc + 3.0}] [expr {$x_idac + 0.4}] [expr {$y_nm + 10.365}]
foreach y [list [expr {$y_nm + 10.12}] [expr {$y_nm - 10.32}]] {
    rect via2 [expr {$x_idac - 0.3}] $y [expr {$x_idac + 0.3}] [expr {$y + 0.2}]
}
pin IDAC m4 [expr {$x_idac - 0.4}] [expr {$y_nm - 1.0}] [expr {$x_idac + 0.4}] [expr {$y_nm + 1.0}]

# NMOS ring to VSS down its left side
set x_nring [expr {$n_first - 1.39}]
rect m1 [expr {$x_nring - 1.2}] [lindex $y_vss 0] [expr {$x_nring + 0.05}] [expr {$y_nm + 9.0}]
stack 1 4 [expr {$x_nring - 1.2}] [expr {$y_nm + 3.0}] [expr {$x_nring - 0.2}] [expr {$y_nm + 8.0}]
rect m4 [expr {$x_nring - 1.2}] [expr {$y_nm + 3.0}] [expr {$n_first - 1.2}] [expr {$y_nm + 8.0}]
stack 1 4 [expr {$x_nring - 1.2}] [lindex $y_vss 0] [expr {$x_nring - 0.2}] [lindex $y_vss 1]

# MPHOLD left of the PG riser, its ring joined to the PMOS ring under the riser
set hold_p [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 0.5 nf 1 guard 1]
set x_hp [expr {$x_pg - 3.5}]
place $hold_p $x_hp $y_pm
rect m1 [expr {$x_hp + 0.44}] -0.2 [expr {$x_hp + 0.95}] 0.2
rect m1 [expr {$x_hp + 0.95}] -0.3 [expr {$p_first - 1.39 + 0.05}] 0.3
rect via2 [expr {$x_hp - 0.54}] -0.42 [expr {$x_hp - 0.34}] 0.42
rect m3 [expr {$x_hp - 0.64}] -0.47 [expr {$x_pg}] 0.47
rect m2 [expr {$x_hp - 0.14}] 0.575 [expr {$x_hp + 0.14}] 2.0
rect m2 [expr {$x_hp - 0.14}] -1.5 [expr {$x_hp + 0.14}] -0.575
pin SHB m2 [expr {$x_hp - 0.14}] 1.4 [expr {$x_hp + 0.14}] 2.0

# MNHOLD right of the IDAC riser, its ring joined to the NMOS ring
set hold_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.5 nf 1 guard 1]
set x_hn [expr {$x_idac + 4.5}]
set y_hn [expr {$y_nm + 6.0}]
place $hold_n $x_hn $y_hn
rect m2 [expr {$x_hn - 0.8}] [expr {$y_hn - 0.22}] [expr {$x_hn - 0.34}] [expr {$y_hn + 0.22}]
rect m2 [expr {$x_hn + 0.34}] [expr {$y_hn - 0.22}] [expr {$x_hn + 0.8}] [expr {$y_hn + 0.22}]
rect via2 [expr {$x_hn - 0.75}] [expr {$y_hn - 0.1}] [expr {$x_hn - 0.4}] [expr {$y_hn + 0.1}]
rect m3 [expr {$x_idac}] [expr {$y_hn - 0.3}] [expr {$x_hn - 0.35}] [expr {$y_hn + 0.3}]
rect m1 [expr {$x_hn + 0.44}] [expr {$y_hn - 0.15}] [expr {$x_hn + 0.95}] [expr {$y_hn + 0.15}]
rect m1 [expr {$n_last + 1.39 - 0.05}] [expr {$y_hn - 0.3}] [expr {$x_hn - 0.95}] [expr {$y_hn + 0.3}]
rect m2 [expr {$x_hn - 0.14}] [expr {$y_hn + 0.325}] [expr {$x_hn + 0.14}] [expr {$y_hn + 2.0}]
rect m2 [expr {$x_hn - 0.14}] [expr {$y_hn - 1.5}] [expr {$x_hn + 0.14}] [expr {$y_hn - 0.325}]
pin STBY m2 [expr {$x_hn - 0.14}] [expr {$y_hn + 1.4}] [expr {$x_hn + 0.14}] [expr {$y_hn + 2.0}]

# cascode gate bias branches below the PMOS rows, each fed from the bottom of the PMOS ring
proc rhigh_unit {l} {
    magic::gencell_makecell sg13g2::rhigh w 0.5 l $l nx 1 bar 0 guard 1
}

# via from a resistor head's Metal2 to Metal3, top (sign 1) or bottom (sign -1). The head's
# Metal2 grows outward, because an rhigh head alone is under the Metal2 minimum area.
proc head_via {x y l sign half} {
    set a [expr {$y + $sign * ($l / 2 + 0.105)}]
    set b [expr {$y + $sign * ($l / 2 + 0.375)}]
    rect via2 [expr {$x - $half}] [expr {min($a, $b)}] [expr {$x + $half}] [expr {max($a, $b)}]
    head_metal $x $y $l $sign
}

proc head_metal {x y l sign} {
    set a [expr {$y + $sign * ($l / 2 + 0.055)}]
    set b [expr {$y + $sign * ($l / 2 + 0.6)}]
    rect m2 [expr {$x - 0.18}] [expr {min($a, $b)}] [expr {$x + 0.18}] [expr {max($a, $b)}]
}

set y_ring [expr {$y_pc - 10.59}]
set x_cn -20.0
set x_cp -4.0

# VCN: RCN1 from VDDH, RCN2, MNBIAS as a diode
set rcn1 [rhigh_unit 24.0]
set rcn2 [rhigh_unit 8.0]
set mnbias [magic::gencell_makecell sg13g2::sg13_hv_nmos w 16 l 0.5 nf 1 \
    guard 1 conn_gates 1 viagate 100 viasrc 90 viadrn 90]
set y_rcn1 [expr {$y_ring - 3.0 - 12.99}]
set y_rcn2 [expr {$y_rcn1 - 12.99 - 1.5 - 4.99}]
set y_nb [expr {$y_rcn2 - 4.99 - 1.5 - 8.59}]
place $rcn1 $x_cn $y_rcn1
place $rcn2 $x_cn $y_rcn2
place $mnbias $x_cn $y_nb
rect m1 [expr {$x_cn - 0.4}] [expr {$y_ring - 1.6}] [expr {$x_cn + 0.4}] [expr {$y_ring - 0.03}]
stack 1 3 [expr {$x_cn - 0.4}] [expr {$y_ring - 1.6}] [expr {$x_cn + 0.4}] [expr {$y_ring - 0.6}]
rect m3 [expr {$x_cn - 0.3}] [expr {$y_rcn1 + 12.055}] [expr {$x_cn + 0.3}] [expr {$y_ring - 0.6}]
head_via $x_cn $y_rcn1 24.0 1 0.1
head_via $x_cn $y_rcn1 24.0 -1 0.1
head_via $x_cn $y_rcn2 8.0 1 0.1
rect m3 [expr {$x_cn - 0.3}] [expr {$y_rcn2 + 4.055}] [expr {$x_cn + 0.3}] [expr {$y_rcn1 - 12.055}]
set y_join [expr {$y_rcn1 - 13.5}]
rect m3 [expr {$x_vcn - 0.4}] [expr {$y_join - 0.3}] $x_cn [expr {$y_join + 0.3}]
stack 3 3 [expr {$x_vcn - 0.4}] [expr {$y_nc - 10.365}] [expr {$x_vcn + 0.4}] [expr {$y_nc + 10.365}]
foreach y [list [expr {$y_nc + 10.12}] [expr {$y_nc - 10.32}]] {
    rect via2 [expr {$x_vcn - 0.3}] $y [expr {$x_vcn + 0.3}] [expr {$y + 0.2}]
}
head_via $x_cn $y_rcn2 8.0 -1 0.1
rect m3 [expr {$x_cn - 0.64}] [expr {$y_nb - 7.2}] [expr {$x_cn + 0.3}] [expr {$y_rcn2 - 4.055}]
rect via2 [expr {$x_cn - 0.54}] [expr {$y_nb - 7.1}] [expr {$x_cn - 0.34}] [expr {$y_nb + 7.1}]
rect via2 [expr {$x_cn - 0.3}] [expr {$y_nb + 8.12}] [expr {$x_cn + 0.3}] [expr {$y_nb + 8.32}]
rect m1 [expr {$x_cn + 0.44}] [expr {$y_nb - 0.2}] [expr {$x_cn + 0.95}] [expr {$y_nb + 0.2}]
foreach {upper lower} [list [expr {$y_rcn1 - 12.99}] [expr {$y_rcn2 + 4.99}] [expr {$y_rcn2 - 4.99}] [expr {$y_nb + 8.59}]] {
    rect m1 [expr {$x_cn + 0.2}] [expr {$lower - 0.05}] [expr {$x_cn + 0.6}] [expr {$upper + 0.05}]
}

# VCP: MPBIAS as a diode from VDDH, RCP2, RCP1 to VSS, and the tap up to the cascode gates
set mpbias [magic::gencell_makecell sg13g2::sg13_hv_pmos w 8 l 0.5 nf 1 \
    guard 1 conn_gates 1 viagate 100 viasrc 90 viadrn 90]
set rcp2 [rhigh_unit 15.0]
set rcp1 [rhigh_unit 24.0]
set y_pb [expr {$y_ring - 3.0 - 4.59}]
set y_rcp2 [expr {$y_pb - 4.59 - 1.5 - 8.49}]
set y_rcp1 [expr {$y_rcp2 - 8.49 - 1.5 - 12.99}]
place $mpbias $x_cp $y_pb
place $rcp2 $x_cp $y_rcp2
place $rcp1 $x_cp $y_rcp1
rect m1 [expr {$x_cp - 0.4}] [expr {$y_pb + 4.55}] [expr {$x_cp + 0.4}] [expr {$y_ring - 0.03}]
rect m1 [expr {$x_cp + 0.44}] [expr {$y_pb - 0.2}] [expr {$x_cp + 0.95}] [expr {$y_pb + 0.2}]
rect m3 [expr {$x_cp - 0.64}] [expr {$y_rcp2 + 7.555}] [expr {$x_cp + 0.3}] [expr {$y_pb + 4.365}]
rect via2 [expr {$x_cp - 0.54}] [expr {$y_pb - 3.5}] [expr {$x_cp - 0.34}] [expr {$y_pb + 3.5}]
rect via2 [expr {$x_cp - 0.3}] [expr {$y_pb + 4.12}] [expr {$x_cp + 0.3}] [expr {$y_pb + 4.32}]
head_via $x_cp $y_rcp2 15.0 1 0.1
head_via $x_cp $y_rcp2 15.0 -1 0.1
head_via $x_cp $y_rcp1 24.0 1 0.1
rect m3 [expr {$x_cp - 0.3}] [expr {$y_rcp1 + 12.055}] [expr {$x_cp + 0.3}] [expr {$y_rcp2 - 7.555}]
rect m1 [expr {$x_cp - 0.21}] [expr {$y_rcp1 - 12.99 - 0.08}] [expr {$x_cp + 0.21}] [expr {$y_rcp1 - 12.095}]
head_metal $x_cp $y_rcp1 24.0 -1
rect m1 [expr {$x_cp + 0.2}] [expr {$y_rcp1 + 12.99 - 0.05}] [expr {$x_cp + 0.6}] [expr {$y_rcp2 - 8.49 + 0.05}]
set x_tap [expr {$p_first + 18 * $unit_pitch + 1.39}]
set y_vcp [expr {$y_rcp1 + 13.5}]
rect via2 [expr {$x_tap - 0.1}] [expr {$y_pc - 10.32}] [expr {$x_tap + 0.1}] [expr {$y_pc - 10.12}]
rect m3 [expr {$x_tap - 0.3}] [expr {$y_vcp - 0.3}] [expr {$x_tap + 0.3}] [expr {$y_pc - 10.07}]
rect m3 [expr {$x_tap - 0.3}] [expr {$y_vcp - 0.3}] $x_cp [expr {$y_vcp + 0.3}]

# Replica HBTs in one row, collectors up to VB and bases down to BREP as in the stages, emitters
# down to REMIT under the row. The tail rppd is the stages' own unit block, one on either side of
# the row, so the replica tail sits beside the devices it carries.
set x_h 32.0
set y_h -50.0
set y_vb [list [expr {$y_h + 4.3}] [expr {$y_h + 5.1}]]
set y_brep [list [expr {$y_h - 4.2}] [expr {$y_h - 3.4}]]
set y_emit [expr {$y_h - 7.0}]
place $emitter_cell $x_h $y_emit
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$x_h + ($k - 1.5) * $hbt_pitch}]
    place npn13G2 $x $y_h
    rect m1 [expr {$x - 0.8}] [expr {$y_h + 1.05}] [expr {$x + 0.8}] [lindex $y_vb 1]
    stack 1 3 [expr {$x - 0.8}] [lindex $y_vb 0] [expr {$x + 0.8}] [lindex $y_vb 1]
    rect m1 [expr {$x - 0.8}] [lindex $y_brep 0] [expr {$x + 0.8}] [expr {$y_h - 1.05}]
    stack 1 2 [expr {$x - 0.8}] [lindex $y_brep 0] [expr {$x + 0.8}] [lindex $y_brep 1]
    stack 2 3 [expr {$x - 0.6}] [expr {$y_h - 0.6}] [expr {$x + 0.6}] [expr {$y_h + 0.6}]
    rect m3 [expr {$x - 0.6}] [expr {$y_emit + 0.3}] [expr {$x + 0.6}] [expr {$y_h + 0.6}]
    rect via2 [expr {$x - 0.5}] [expr {$y_emit + 0.35}] [expr {$x + 0.5}] [expr {$y_emit + 0.55}]
}
set row_end [expr {1.5 * $hbt_pitch + 0.8}]
rect m3 [expr {$x_h - $row_end}] [lindex $y_vb 0] [expr {$x_h + $row_end + 3.0}] [lindex $y_vb 1]
rect m2 [expr {$x_h - $row_end - 3.0}] [lindex $y_brep 0] [expr {$x_h + $row_end}] [lindex $y_brep 1]

# RTAIL under REMIT, up to the bottom heads of both tail blocks; their tops go to the rings
lassign [extent $tail_cell] tail_x tail_y
set tail_unit [expr {$tail_w + 0.48}]
set x_tail [expr {$row_end + 4.0 + $tail_x}]
set y_rtail [list [expr {$y_emit - 1.4}] [expr {$y_emit - 0.3}]]
rect via2 [expr {$x_h - 14.0}] [expr {$y_emit - 0.55}] [expr {$x_h + 14.0}] [expr {$y_emit - 0.35}]
rect m3 [expr {$x_h - $x_tail - 4.1}] [lindex $y_rtail 0] [expr {$x_h + $x_tail + 4.1}] [lindex $y_rtail 1]
pin RTAIL m3 [expr {$x_h - 1.0}] [lindex $y_rtail 0] [expr {$x_h + 1.0}] [lindex $y_rtail 1]
foreach sign {-1 1} {
    set xt [expr {$x_h + $sign * $x_tail}]
    place $tail_cell $xt $y_h
    set low [expr {$y_h - $tail_l / 2 - 0.425}]
    set high [expr {$y_h - $tail_l / 2 - 0.055}]
    rect m2 [expr {$xt - 4.65}] $low [expr {$xt + 4.65}] $high
    rect via2 [expr {$xt - 4.0}] [expr {$low + 0.05}] [expr {$xt + 4.0}] [expr {$high - 0.05}]
    rect m3 [expr {$xt - 4.1}] [lindex $y_rtail 0] [expr {$xt + 4.1}] $high
    for {set u 0} {$u < 4} {incr u} {
        set x [expr {$xt + ($u - 1.5) * $tail_unit}]
        rect m1 [expr {$x - $tail_w / 2 + 0.02}] [expr {$y_h + $tail_l / 2 + 0.095}] [expr {$x + $tail_w / 2 - 0.02}] [expr {$y_h + $tail_y + 0.08}]
    }
    set x_tab [expr {$xt + $sign * ($tail_x - 0.5)}]
    rect m1 [expr {$x_tab - 0.4}] [lindex $y_vss 0] [expr {$x_tab + 0.4}] [expr {$y_h - $tail_y + 0.03}]
    stack 1 4 [expr {$x_tab - 0.4}] [lindex $y_vss 0] [expr {$x_tab + 0.4}] [lindex $y_vss 1]
}

# base feed above the row: two units in series, the first from VB, the second down to BREP on
# Metal4 round the left end of the row
set y_base [expr {$y_h + 8.0}]
place $base_cell $x_h $y_base
set x_b0 [expr {$x_h - 2.24}]
set x_b1 [expr {$x_h + 2.24}]
rect m2 [expr {$x_b0 - 1.93}] [expr {$y_base + 0.655}] [expr {$x_b1 + 1.93}] [expr {$y_base + 1.025}]
head_via $x_b1 $y_base 1.2 -1 0.75
rect m3 [expr {$x_b1 - 0.85}] [lindex $y_vb 0] [expr {$x_b1 + 0.85}] [expr {$y_base - 0.655}]
stack 2 4 [expr {$x_b0 - 0.75}] [expr {$y_base - 1.025}] [expr {$x_b0 + 0.75}] [expr {$y_base - 0.655}]
set x_down [expr {$x_h - $row_end - 2.6}]
rect m4 [expr {$x_down - 0.4}] [expr {$y_base - 1.6}] [expr {$x_b0 + 0.75}] [expr {$y_base - 0.655}]
rect m4 [expr {$x_down - 0.4}] [lindex $y_brep 0] [expr {$x_down + 0.4}] [expr {$y_base - 0.655}]
stack 2 4 [expr {$x_down - 0.4}] [lindex $y_brep 0] [expr {$x_down + 0.4}] [lindex $y_brep 1]

# VB: the output cascode's drain strap, out to the row's VB bus, RHOLD and the two plates
set vb_strap [list [expr {$y_pc - 8.0}] [expr {$y_pc - 3.0}]]
set x_riser [expr {$p_last + 2.6}]
rect m4 $p_last [lindex $vb_strap 0] [expr {$x_riser + 9.6}] [lindex $vb_strap 1]
pin VB m4 [expr {$x_riser - 1.0}] [lindex $vb_strap 0] $x_riser [lindex $vb_strap 1]
stack 3 4 [expr {$x_h + $row_end + 2.0}] [lindex $y_vb 0] [expr {$x_h + $row_end + 3.0}] [lindex $y_vb 1]
rect m4 [expr {$x_h + $row_end + 2.0}] [lindex $y_vb 0] [expr {$x_riser + 0.4}] [lindex $y_vb 1]
rect m4 [expr {$x_riser - 0.4}] [lindex $y_vb 0] [expr {$x_riser + 0.4}] [lindex $vb_strap 1]

set x_hold [expr {$x_riser + 5.4}]
set y_hold [expr {$y_pc - 9.0}]
place $hold_cell $x_hold $y_hold
stack 2 4 [expr {$x_hold - 0.43}] [expr {$y_hold + 19.055}] [expr {$x_hold + 0.43}] [expr {$y_hold + 19.425}]
rect m4 [expr {$x_hold - 0.4}] [lindex $vb_strap 0] [expr {$x_hold + 0.4}] [expr {$y_hold + 19.425}]
rect m1 [expr {$x_hold - 0.48}] [expr {$y_hold - 19.99 - 0.08}] [expr {$x_hold + 0.48}] [expr {$y_hold - 19.095}]
rect m1 [expr {$x_hold - 0.4}] [lindex $y_vss 0] [expr {$x_hold + 0.4}] [expr {$y_hold - 19.99 + 0.03}]
stack 1 4 [expr {$x_hold - 0.4}] [lindex $y_vss 0] [expr {$x_hold + 0.4}] [lindex $y_vss 1]

set cap_half [expr {$cvb / 2 + 0.6}]
set x_plate [expr {$x_riser + 9.6}]
set x_cap [expr {$x_plate + 3.0 + $cap_half}]
set y_caps [list [expr {$y_pc + 1.2 + $cap_half}] [expr {$y_pc - 0.6 - $cap_half}]]
foreach y $y_caps {
    place $cap_cell $x_cap $y
    rect m6 [expr {$x_plate - 2.0}] [expr {$y - 1.0}] $x_cap [expr {$y + 1.0}]
}
rect m6 [expr {$x_plate - 2.0}] [expr {[lindex $y_caps 1] - 1.0}] $x_plate [expr {[lindex $y_caps 0] + 1.0}]
stack 4 6 [expr {$x_plate - 2.0}] [lindex $vb_strap 0] $x_plate [lindex $vb_strap 1]
rect m5 [expr {$x_cap - 0.5}] [lindex $y_vss 0] [expr {$x_cap + 0.5}] [lindex $y_caps 0]
stack 4 5 [expr {$x_cap - 0.5}] [lindex $y_vss 0] [expr {$x_cap + 0.5}] [lindex $y_vss 1]

# VSS along the bottom, with the rings of the bias branches
rect m4 [expr {$x_nring - 1.2}] [lindex $y_vss 0] [expr {$x_cap + 0.5}] [lindex $y_vss 1]
foreach {x y_low} [list $x_cn [expr {$y_nb - 8.59}] $x_cp [expr {$y_rcp1 - 12.99}]] {
    rect m1 [expr {$x - 0.4}] [lindex $y_vss 0] [expr {$x + 0.4}] [expr {$y_low + 0.03}]
    stack 1 4 [expr {$x - 0.4}] [lindex $y_vss 0] [expr {$x + 0.4}] [lindex $y_vss 1]
}
pin VSS m4 -1 [lindex $y_vss 0] 1 [lindex $y_vss 1]

finish bias_replica
