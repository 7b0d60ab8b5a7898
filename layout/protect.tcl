# ============================================================================
# protect.tcl                  Pin junction diodes beside the switch
# ============================================================================

namespace eval protect {}

# Rings of the kit's pd2nw cell relative to its origin: the n-well tap
# (cathode) and the outer substrate tap, both taken to vss.
proc protect::geometry {cell} {
    set ntap [draw::shapes $cell nsubdiffcont]
    set ptap [draw::shapes $cell psubdiffcont]
    lassign [draw::bounds [draw::shapes $cell psubdiff]] oxa oya oxb oyb
    set right_n [lindex [lsort -real -index 2 $ntap] end]
    set right_p [lindex [lsort -real -index 2 $ptap] end]
    dict create \
        half    [expr {max(-$oxa, $oxb, -$oya, $oyb)}] \
        ntap    $right_n \
        ptap    $right_p
}

proc protect::floorplan {sizing} {
    global fp
    if {![dict exists $sizing limiter protection]} {
        return
    }
    set diode [dict get $sizing limiter protection]
    set side [dict get $diode side_um]
    set fp(dcell) [draw::device [dict get $diode model] w $side l $side]
    set fp(dgeo) [geometry $fp(dcell)]
}

# One diode under each rf bus, its anode stacked up to the bus.  The taps of
# both diodes join a metal2 riser that crosses the switch's vss bar.
proc protect::build {x} {
    global fp
    if {![info exists fp(dcell)]} {
        return
    }
    set geo $fp(dgeo)
    set riser [expr {$x + ([lindex [dict get $geo ntap] 2] \
        + [lindex [dict get $geo ptap] 0]) / 2.0}]
    set ends {}
    foreach pin {rfp rfn} {
        set y [expr {($fp(${pin}_y0) + $fp(${pin}_y1)) / 2.0}]
        draw::place $fp(dcell) D$pin $x $y
        draw::stack $x $y 1 3

        # taps on the right side, joined on metal1
        foreach ring {ntap ptap} {
            lassign [dict get $geo $ring] x1 y1 x2 y2
            set cx [expr {$x + ($x1 + $x2) / 2.0}]
            set reach [expr {min(0.3, $y2 - 0.1)}]
            draw::vwire viali $cx [expr {$y - $reach}] [expr {$y + $reach}] 0.17
        }
        lassign [dict get $geo ntap] x1
        lassign [dict get $geo ptap] - - x2
        draw::rect metal1 [expr {$x + $x1 - 0.06}] [expr {$y - 0.4}] \
            [expr {$x + $x2 + 0.06}] [expr {$y + 0.4}]
        draw::stack $riser $y 1 2
        lappend ends $y
    }
    draw::vwire metal2 $riser {*}$ends 0.32
    draw::stack $riser [expr {$fp(switch_y) + [dict get $fp(sgeo) top_y]}] 1 2
}
