# Standby level shifter on VDDH: PMOS row over NMOS row, no matching

source [file join [file dirname [info script]] draw.tcl]
cellname create stby_shift
load stby_shift

# devices left to right: name, type, w, l, gate, drain, source
set pmos_row {
    MPLOAD sg13_hv_pmos 0.5 10 VSS N VDDH
    MPN sg13_hv_pmos 0.5 2 M N VDDH
    MPM sg13_hv_pmos 0.5 2 N M VDDH
    MPINV1 sg13_hv_pmos 2 0.5 N SH VDDH
    MPINV2 sg13_hv_pmos 2 0.5 SH SHB VDDH
}
set nmos_row {
    MNLOAD sg13_hv_nmos 0.5 10 VDDH M VSS
    MNM sg13_hv_nmos 4 0.5 STBYB M VSS
    MNN sg13_hv_nmos 4 0.5 STBY N VSS
    MNINV1 sg13_hv_nmos 1 0.5 N SH VSS
    MNINV2 sg13_hv_nmos 1 0.5 SH SHB VSS
}

# tracks (y): PMOS gates above their row, PMOS straps and NMOS gates between the rows, NMOS
# straps below. Gates are on Metal3, straps on Metal4.
set y_pmos 0.0
set y_nmos -11.3
array set pmos_gates {VSS 2.2 M 2.8 N 3.4 SH 4.0}
array set pmos_straps {VDDH -2.4 N -3.0 M -3.6 SH -4.2 SHB -4.8}
array set nmos_gates {VDDH -5.6 STBYB -6.2 STBY -6.8 N -7.4 SH -8.0}
array set nmos_straps {VSS -14.5 M -15.1 N -15.7 SH -16.3 SHB -16.9}

# every device's cell and ring, before anything is placed
foreach {name type w l gate drain source} [concat $pmos_row $nmos_row] {
    set cell($name) [mos $type $w $l]
    set ring($name) [extent $cell($name)]
}

# One row of rings, each device's gate and straps taken to the row's tracks and the rings tied
# to the body net at the right end. Rings of one height abut. Rings of different heights stand
# 0.6 um apart with a Metal1 bridge, because their contacts would overlap off pitch (Cnt.b).
# Returns the row's right end.
proc device_row {devices y gates straps body} {
    upvar $gates gate_track $straps strap_track
    global cell ring
    set x 0.0
    set last_y 0
    foreach {name type w l gate drain source} $devices {
        lassign $ring($name) ring_x ring_y
        if {$x > 0 && $ring_y != $last_y} {
            rect m1 [expr {$x - 0.08}] [expr {$y - 0.15}] [expr {$x + 0.68}] [expr {$y + 0.15}]
            set x [expr {$x + 0.6}]
        }
        set x [expr {$x + $ring_x}]
        place $cell($name) $x $y
        set sd [mos_sd $l]
        gate_to $x $y [mos_gate $ring_y] $gate_track($gate)
        set reach [expr {$w < 1 ? 0.2 : 0}]
        strap_to [expr {$x - $sd}] $y $strap_track($drain) 2 -$reach
        strap_to [expr {$x + $sd}] $y $strap_track($source) 2 $reach
        set x [expr {$x + $ring_x}]
        set last_y $ring_y
    }
    strap_to $x $y $strap_track($body) 1
    return $x
}

set right_pmos [device_row $pmos_row $y_pmos pmos_gates pmos_straps VDDH]
set right_nmos [device_row $nmos_row $y_nmos nmos_gates nmos_straps VSS]
set right [expr {max($right_pmos, $right_nmos)}]

# risers on Metal5 left of the rows, each net's tracks run from its riser to the right end
set risers {VSS -1.0 VDDH -1.9 N -2.8 M -3.7 SH -4.6 SHB -5.5}
array set riser_x $risers
set x_left -1.0
foreach {group layer} {pmos_gates m3 pmos_straps m4 nmos_gates m3 nmos_straps m4} {
    foreach {net y} [array get $group] {
        if {[info exists riser_x($net)]} {
            set x1 $riser_x($net)
            via_at [string index $layer 1] 5 $x1 $y 0.2
        } else {
            set x1 $x_left
        }
        wire_x $layer $x1 $right $y
    }
}
foreach {net x} $risers {
    set ys {}
    foreach group {pmos_gates pmos_straps nmos_gates nmos_straps} {
        foreach {name y} [array get $group] {
            if {$name eq $net} {
                lappend ys $y
            }
        }
    }
    lassign [span $ys] y1 y2
    wire_y m5 $x $y1 $y2
    pin $net m5 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
}
pin STBY m3 [expr {$x_left - 0.15}] [expr {$nmos_gates(STBY) - 0.15}] $x_left [expr {$nmos_gates(STBY) + 0.15}]
pin STBYB m3 [expr {$x_left - 0.15}] [expr {$nmos_gates(STBYB) - 0.15}] $x_left [expr {$nmos_gates(STBYB) + 0.15}]

finish stby_shift
