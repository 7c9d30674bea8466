# Drawing helpers shared by the stage scripts, all sizes in um

drc off
locking disable
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# metals from m$low up to m$high over one box, with the vias between them
# TopVia1 gets one cut in the middle, since TopMetal1 must enclose it by 0.42.
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high && $level < 5} {incr level} {
        rect via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
    if {$high == 6} {
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# a drawing command whose box x1 y1 x2 y2 ends its arguments, on the right (sign 1) or mirrored
# to the left (sign -1)
proc mirrored {sign args} {
    lassign [lrange $args end-3 end] x1 y1 x2 y2
    if {$sign < 0} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    {*}[lrange $args 0 end-4] $x1 $y1 $x2 $y2
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make
}

# The kit's rppd and cap_cmim generators. 'bar 0' keeps the contacts as squares (CntB.h1).
# A capacitor gets no guard ring, which would make it a cap_rfcmim, and its Vmim may reach
# the plate's edge, since the default margin leaves a plate under 1.56 um without one (MIM.h).
proc rppd {w l units} {
    magic::gencell_makecell sg13g2::rppd w $w l $l nx $units bar 0 guard 1
}

proc cmim {side} {
    magic::gencell_makecell sg13g2::cap_cmim w $side l $side wmin 1.14 lmin 1.14 guard 0 cap_surround 0.0
}

# half width and half height of a generated cell's guard ring, measured to the ring's middle
proc extent {cell} {
    set top [cellname list self]
    load $cell
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    load $top
    list $x2 $y2
}

proc finish {cell} {
    load $cell
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    quit -noprompt
}

# Tail rppd row below the HBTs: four blocks of units side by side, sharing their guard rings,
# the unit tops tied by one Metal2 and Metal3 strap with the TAIL pin in its middle. Returns the
# row's half width, top and bottom.
proc tail_row {cell w l units y_top} {
    lassign [extent $cell] ring_x ring_y
    set hh [expr {$ring_y + 0.18}]
    set y [expr {$y_top - $hh}]
    set unit [expr {$w + 0.48}]
    set per_block [expr {$units / 4}]
    for {set k 0} {$k < 4} {incr k} {
        set x_block [expr {($k - 1.5) * 2 * $ring_x}]
        place $cell $x_block $y
        for {set u 0} {$u < $per_block} {incr u} {
            set x [expr {$x_block + ($u - ($per_block - 1) / 2.0) * $unit}]
            rect m1 [expr {$x - $w / 2 + 0.02}] [expr {$y - $hh + 0.1}] [expr {$x + $w / 2 - 0.02}] [expr {$y - $l / 2 - 0.095}]
        }
    }
    set reach [expr {3 * $ring_x + (($per_block - 1) / 2.0) * $unit + $w / 2 - 0.07}]
    stack 2 3 -$reach [expr {$y + $l / 2 + 0.055}] $reach $y_top
    pin TAIL m2 -0.5 [expr {$y + $l / 2 + 0.055}] 0.5 $y_top
    set bottom [expr {$y - $hh}]
    pin VSS m1 -0.5 [expr {$bottom + 0.1}] 0.5 [expr {$bottom + 0.26}]
    list [expr {4 * $ring_x + 0.18}] $y_top $bottom
}

# base feed resistor below the tail row, its ring tied to the row's
proc base_feed {cell l row_bottom} {
    lassign [extent $cell] base_x base_y
    set base_hh [expr {$base_y + 0.18}]
    set yb [expr {$row_bottom - 1.0 - $base_hh}]
    place $cell 0 $yb
    rect m1 -0.3 [expr {$yb + $base_hh - 0.26}] 0.3 [expr {$row_bottom + 0.26}]
    pin BCT m2 -0.5 [expr {$yb + $l / 2 + 0.055}] 0.5 [expr {$yb + $l / 2 + 0.425}]
    pin VB m2 -0.5 [expr {$yb - $l / 2 - 0.425}] 0.5 [expr {$yb - $l / 2 - 0.055}]
}

# x and side of the eight devices in one row at the pitch: the right half mirrors the left with
# P and N exchanged
proc hbt_row {pitch left} {
    set devices {}
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {(3.5 - $k) * $pitch}]
        set side [lindex $left $k]
        lappend devices [list -$x $side] [list $x [expr {$side eq "P" ? "N" : "P"}]]
    }
    return $devices
}

# a common-emitter device at x: collector up to track c and base down to track b (both reached
# from Metal1 up to Metal top), emitter up to its own bus e on Metal4. The straps are as wide
# as the contacts allow, because each via cut has 9 ohm.
# A base bus on Metal2 is fed instead by the spans in base_m2 (y1 y2 pairs), where the strap
# carries Metal2 over its Metal1 with Via1 cuts all along.
proc common_emitter {x side c b e top {base_m2 {}}} {
    place npn13G2 $x 0
    set x1 [expr {$x - 0.8}]
    set x2 [expr {$x + 0.8}]
    rect m1 $x1 1.05 $x2 [lindex $c 1]
    stack 1 $top $x1 [lindex $c 0] $x2 [lindex $c 1]
    rect m1 $x1 [lindex $b 0] $x2 -1.05
    if {$base_m2 eq ""} {
        stack 1 $top $x1 [lindex $b 0] $x2 [lindex $b 1]
    }
    foreach {y1 y2} $base_m2 {
        stack 1 2 $x1 $y1 $x2 $y2
    }
    stack 2 3 [expr {$x - 0.6}] -0.6 [expr {$x + 0.6}] 0.6
    if {$side eq "P"} {
        rect m3 $x1 -0.6 $x2 [lindex $e 1]
    } else {
        rect m3 $x1 [lindex $e 0] $x2 0.6
    }
    stack 3 4 $x1 [lindex $e 0] $x2 [lindex $e 1]
}

proc span {values} {
    set sorted [lsort -real $values]
    list [lindex $sorted 0] [lindex $sorted end]
}

# one neutralization capacitor at x_c: top plate up to track c on TopMetal1, bottom plate down
# to track b (its bus on Metal b_low) on Metal5, both straps reaching the outer tracks
proc neutralization {cell x_c y_cap tm1_top c b lowest {b_low 3}} {
    place $cell $x_c $y_cap
    rect m6 [expr {$x_c - 0.82}] $y_cap [expr {$x_c + 0.82}] $tm1_top
    rect m5 [expr {$x_c - 0.5}] $lowest [expr {$x_c + 0.5}] $y_cap
    stack 3 6 [expr {$x_c - 0.5}] [lindex $c 0] [expr {$x_c + 0.5}] [lindex $c 1]
    stack $b_low 5 [expr {$x_c - 0.5}] [lindex $b 0] [expr {$x_c + 0.5}] [lindex $b 1]
}

# a bus from first to last on one track, on the metals from low to high
proc bus {low high track first last} {
    stack $low $high [expr {$first - 0.4}] [lindex $track 0] [expr {$last + 0.4}] [lindex $track 1]
}

# strongarm, cmp_mux and stby_shift: MOS units in their own rings, flipped placement, single vias

# Take every extent before the first place. An extent taken after it loads the cell away and
# back, and the instances placed after that were lost from the GDS.
proc mos {type w l} {
    magic::gencell_makecell sg13g2::$type w $w l $l nf 1 guard 1
}

# distance of the drain (left) and source (right) straps from a generated device's centre, and
# height of its top gate contact from the ring's half height
proc mos_sd {l} {
    expr {$l / 2.0 + 0.19}
}

proc mos_gate {ring_y} {
    expr {$ring_y - 0.37}
}

# placed mirrored left to right, which puts the drain strap on the right
proc place_flipped {cell x y} {
    place $cell $x $y
    sideways
}

# one cut on each via level from m$low to m$high at a point, on 0.3 um pads. A pad that no wire
# continues on its own level needs half 0.2 for the metal's minimum area.
proc via_at {low high x y {half 0.15}} {
    stack $low $high [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a 0.3 um wire along x at y, or along y at x
proc wire_x {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc wire_y {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# A gate from its contact on the track's side (offset from the device's centre y) on Metal2 to a
# Metal3 track. The other gate contact gets Metal2 out over the ring, since its own pad is under
# Metal2's minimum area. A strap (or a ring tab, from Metal1) goes on Metal3 to a Metal4 track.
proc gate_to {x y offset track} {
    set side [expr {$track > $y ? 1 : -1}]
    set used [expr {$y + $side * $offset}]
    set other [expr {$y - $side * $offset}]
    set reach [expr {$other - $side * 0.5}]
    rect m2 [expr {$x - 0.15}] [expr {min($other, $reach)}] [expr {$x + 0.15}] [expr {max($other, $reach)}]
    rect m2 [expr {$x - 0.15}] [expr {min($used, $track - 0.15)}] [expr {$x + 0.15}] [expr {max($used, $track + 0.15)}]
    via_at 2 3 $x $track
}

# A strap of a narrow device is too short for Metal2's minimum area, so its pad can be drawn
# longer by reach (to the right, or to the left if negative), away from the gate contacts.
proc strap_to {x y track {low 2} {reach 0}} {
    via_at $low 3 $x $y
    if {$reach != 0} {
        wire_x m2 $x [expr {$x + $reach}] $y
    }
    if {$low == 1} {
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    wire_y m3 $x $y $track
    via_at 3 4 $x $track
}
