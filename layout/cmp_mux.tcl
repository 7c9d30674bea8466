# Comparator input mux: the OUTN half is the mirror image of the OUTP half about x = 0

source [file join [file dirname [info script]] draw.tcl]
cellname create cmp_mux
load cmp_mux
set switch [mos sg13_lv_nmos 1 0.13]
set resistor [rppd 2 22.6 1]
set hold [cmim 15]
lassign [extent $switch] switch_x switch_y
lassign [extent $resistor] resistor_x resistor_y
lassign [extent $hold] hold_x hold_y

# Each half has two switches, two rppd and a hold capacitor, and every piece of the OUTP half
# has its twin at -x: MIN1 and MREF, MIN2 and MDUMMY, RIN1 and RIN2 and two dummy rppd, the
# capacitors, and each wire. The VREF half has no series resistor in the circuit, so its two
# rppd are dummies with both heads on VSS, and VREF runs over them on Metal5 where the IN
# paths run through theirs.
set x_outer [expr {3 * $switch_x}]
set x_inner $switch_x
set x_rin1 [expr {-3 * $resistor_x}]
set x_rin2 [expr {-$resistor_x}]
set sd [mos_sd 0.13]
set gate [mos_gate $switch_y]

# tracks (y): gates on Metal3 under the switch row, straps on Metal4 over it
set y_selb -2.0
set y_sel -2.6
set y_out 2.0
set y_net2 2.6
set y_net1 3.2
set y_resistor [expr {4.0 + $resistor_y}]
set head [expr {$resistor_y - 0.75}]
set y_low_head [expr {$y_resistor - $head}]
set y_high_head [expr {$y_resistor + $head}]
set y_hold [expr {-3.6 - $hold_y}]

# switches, gates down and straps up; the mirrored twins have the drain on the right
foreach {x sign} [list -$x_outer 1 -$x_inner 1 $x_inner -1 $x_outer -1] {
    if {$sign > 0} {
        place $switch $x 0
    } else {
        place_flipped $switch $x 0
    }
}
foreach sign {1 -1} {
    set x1 [expr {-$sign * $x_outer}]
    set x2 [expr {-$sign * $x_inner}]
    gate_to $x1 0 $gate $y_selb
    gate_to $x2 0 $gate $y_sel
    strap_to [expr {$x1 - $sign * $sd}] 0 $y_net1
    strap_to [expr {$x1 + $sign * $sd}] 0 $y_out
    strap_to [expr {$x2 - $sign * $sd}] 0 $y_net2
    strap_to [expr {$x2 + $sign * $sd}] 0 $y_out
}

# resistors with their rings abutting, the dummies' heads tied to the ring
foreach x [list $x_rin1 $x_rin2 [expr {-$x_rin2}] [expr {-$x_rin1}]] {
    place $resistor $x $y_resistor
}
foreach x [list [expr {-$x_rin2}] [expr {-$x_rin1}]] {
    rect m1 [expr {$x - 0.3}] [expr {$y_high_head}] [expr {$x + 0.3}] [expr {$y_resistor + $resistor_y}]
    rect m1 [expr {$x - 0.3}] [expr {$y_resistor - $resistor_y}] [expr {$x + 0.3}] $y_low_head
}

# IN1 and IN2 through their rppd down to the drains, VREF over the dummies
foreach {x track} [list $x_rin1 $y_net1 $x_rin2 $y_net2] {
    via_at 2 5 $x $y_low_head 0.2
    wire_y m5 $x $y_low_head $track
    via_at 4 5 $x $track
    via_at 2 5 $x $y_high_head 0.2
    wire_y m5 [expr {-$x}] $y_high_head $track
    via_at 4 5 [expr {-$x}] $track
}
foreach sign {-1 1} {
    wire_x m4 [expr {$sign * ($x_outer + $sd)}] [expr {-$sign * $x_rin1}] $y_net1
    wire_x m4 [expr {$sign * ($x_inner + $sd)}] [expr {-$sign * $x_rin2}] $y_net2
}
wire_x m5 [expr {-$x_rin2}] [expr {-$x_rin1}] $y_high_head
pin IN1 m5 [expr {$x_rin1 - 0.15}] [expr {$y_high_head - 0.15}] [expr {$x_rin1 + 0.15}] [expr {$y_high_head + 0.15}]
pin IN2 m5 [expr {$x_rin2 - 0.15}] [expr {$y_high_head - 0.15}] [expr {$x_rin2 + 0.15}] [expr {$y_high_head + 0.15}]
pin VREF m5 [expr {-$x_rin2 - 0.15}] [expr {$y_high_head - 0.15}] [expr {-$x_rin2 + 0.15}] [expr {$y_high_head + 0.15}]

# hold capacitors under the gate tracks, each top plate reached on TopMetal1 from its OUT track
set x_hold [expr {$hold_x + 0.3}]
set x_drop 4.0
foreach {sign name} {-1 OUTP 1 OUTN} {
    place $hold [expr {$sign * $x_hold}] $y_hold
    wire_x m4 [expr {$sign * ($x_inner - $sd)}] [expr {$sign * $x_drop}] $y_out
    wire_y m4 [expr {$sign * $x_drop}] $y_out -2.15
    mirrored $sign stack 4 6 [expr {$x_drop - 0.85}] -3.0 [expr {$x_drop + 0.85}] -1.3
    mirrored $sign rect m6 [expr {$x_drop - 0.85}] [expr {$y_hold + $hold_y - 1.5}] [expr {$x_drop + 0.85}] -1.3
    mirrored $sign pin $name m4 [expr {$x_drop - 0.15}] [expr {$y_out - 0.15}] [expr {$x_drop + 0.15}] [expr {$y_out + 0.15}]
}

# select and supply gate tracks
wire_x m3 [expr {-$x_outer}] $x_rin1 $y_selb
wire_x m3 [expr {-$x_inner}] $x_rin1 $y_sel
wire_x m3 $x_outer [expr {-$x_rin1}] $y_selb
wire_x m3 0 $x_inner $y_sel
pin SELB m3 [expr {$x_rin1 - 0.15}] [expr {$y_selb - 0.15}] [expr {$x_rin1 + 0.15}] [expr {$y_selb + 0.15}]
pin SEL m3 [expr {$x_rin1 - 0.15}] [expr {$y_sel - 0.15}] [expr {$x_rin1 + 0.15}] [expr {$y_sel + 0.15}]
pin VDD m3 [expr {-$x_rin1 - 0.15}] [expr {$y_selb - 0.15}] [expr {-$x_rin1 + 0.15}] [expr {$y_selb + 0.15}]

# VSS down the axis: resistor rings, switch rings, MDUMMY's gate, the bottom plates
set y_plates [expr {$y_hold + $hold_y - 0.7}]
wire_y m1 0 [expr {$y_resistor - $resistor_y}] $switch_y
wire_y m1 0 [expr {-$switch_y}] $y_plates
via_at 1 3 0 $y_sel 0.2
wire_x m1 -1.2 1.2 $y_plates
via_at 1 5 -1.2 $y_plates 0.2
via_at 1 5 1.2 $y_plates 0.2
pin VSS m1 -0.15 [expr {$y_plates - 0.15}] 0.15 [expr {$y_plates + 0.15}]

finish cmp_mux
