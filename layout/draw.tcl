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
