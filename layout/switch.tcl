# ============================================================================
# switch.tcl                   Limiter shunt switch beside the rf pins
# ============================================================================

namespace eval switch {}

proc switch::unit_pitch {geo} {
    return [expr {2.0 * [dict get $geo ring_x] + 2.0}]
}

proc switch::gate_track {geo segment} {
    return [expr {$::fp(switch_y) - [dict get $geo ring_y] - 0.6 - 0.8 * $segment}]
}

# Units sit in one row between the rf buses.  Drain and source leave each
# unit sideways on metal1 and turn onto metal3 straps, down to rfp and up to
# rfn.
proc switch::build {} {
    set geo  $::fp(sgeo)
    set cell $::fp(scell)
    dict with geo {}
    set y $::fp(switch_y)
    set pitch [unit_pitch $geo]

    set unit 0
    set segment 0
    foreach count $::fp(segments) {
        set track [gate_track $geo $segment]
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$::fp(switch_x0) + $unit * $pitch}]
            draw::place $cell Msw${segment}_$index $x $y

            # drain to rfp, source to rfn
            set drain [expr {$x - $ring_x - 0.5}]
            set source [expr {$x + $ring_x + 0.5}]
            draw::hwire metal1 $y $drain [expr {$x + $sdl_x}] 0.23
            draw::hwire metal1 $y [expr {$x + $sdr_x}] $source 0.23
            draw::stack $drain $y 1 3
            draw::vwire metal3 $drain $::fp(rfp_y1) $y 0.5
            draw::stack $source $y 1 3
            draw::vwire metal3 $source $y $::fp(rfn_y0) 0.5

            # gate
            set gate [expr {$x + $gate_x}]
            draw::vwire metal1 $gate $track [expr {$y - $gate_y}] 0.26
            draw::stack $gate $track 1 2

            # unused gate pad, under the metal1 minimum area alone
            draw::vwire metal1 $gate [expr {$y + $gate_y - 0.115}] \
                [expr {$y + $gate_y + 0.175}] 0.31
            incr unit
        }
        draw::hwire metal2 $track $::fp(pin_x0) $gate 0.32
        draw::pin sw$segment metal2 $::fp(pin_x0) [expr {$track - 0.16}] \
            $::fp(pin_x1) [expr {$track + 0.16}]
        incr segment
    }

    # guard rings to vss
    set bar [expr {$y + $top_y}]
    draw::hwire metal1 $bar [expr {$::fp(switch_x0) - $ring_x}] $::fp(link,0) 0.23
    draw::stack $::fp(link,0) $bar 1 2
}
