# ============================================================================
# chain.tcl                    Floorplan, rf buses and links of the chain
# ============================================================================

namespace eval chain {}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

proc chain::floorplan {sizing} {
    global fp
    set rectifier [dict get $sizing rectifier]
    set nfet      [dict get $rectifier nfet]
    set pfet      [dict get $rectifier pfet]
    set cap       [dict get $rectifier pump_cap]
    set unit      [dict get $sizing limiter switch]

    set fp(stages)      [dict get $rectifier stages]
    set fp(segments)    [dict get $sizing limiter segments]
    set fp(vdrv_stage)  [dict get $sizing vdrv_stage]
    if {$fp(vdrv_stage) < 1 || $fp(vdrv_stage) >= $fp(stages)} {
        error "vdrv_stage $fp(vdrv_stage) is not an inner node of $fp(stages) stages"
    }

    # rules and chosen spacings (um)
    set fp(dnw_inside)   1.1
    set fp(dnw_outside)  0.45
    set fp(dnw_to_nwell) 4.6
    set fp(bus)          3.0
    set fp(cap_gap)      1.2
    set fp(spine_width)  1.0
    set fp(pin_x0)       0.2
    set fp(pin_x1)       1.2

    # device cells
    set nmodel [dict get $nfet model]
    set pmodel [dict get $pfet model]
    set nsize [list w [dict get $nfet w_um] l [dict get $nfet l_um] nf 1 guard 1]
    set psize [list w [dict get $pfet w_um] l [dict get $pfet l_um] nf 1 guard 1]
    set ssize [list w [dict get $unit w_um] l [dict get $unit l_um] nf 1 guard 1]
    set fp(ncells) [list [draw::device $nmodel {*}$nsize viagl 100] \
        [draw::device $nmodel {*}$nsize viagr 100]]
    set fp(pcells) [list [draw::device $pmodel {*}$psize viagl 100] \
        [draw::device $pmodel {*}$psize viagr 100]]
    set fp(scell) [draw::device [dict get $unit model] {*}$ssize viagt 100]
    set fp(cap_cell) [draw::device [dict get $cap model] \
        w [dict get $cap w_um] l [dict get $cap l_um]]
    set fp(ngeo) [draw::mos_geometry [lindex $fp(ncells) 0]]
    set fp(pgeo) [draw::mos_geometry [lindex $fp(pcells) 0]]
    set fp(sgeo) [draw::mos_geometry $fp(scell)]
    set fp(cap_geo) [draw::cap_geometry $fp(cap_cell)]
    lassign [dict get $fp(cap_geo) bottom] bx1 by1 bx2 by2
    lassign [dict get $fp(cap_geo) top] tx1 ty1 tx2 ty2
    set cap_w [expr {$bx2 - $bx1}]
    set cap_h [expr {$by2 - $by1}]
    set fp(pitch) [expr {2.0 * ($cap_w + $fp(cap_gap))}]

    # rows from the bottom: rfp, capacitors, rfn, nfet tubs, pfets
    set band [expr {$fp(dnw_inside) + $fp(dnw_outside)}]
    set fp(rfp_y0) 0.0
    set fp(rfp_y1) $fp(bus)
    set fp(cap_y0) [expr {$fp(rfp_y1) + $fp(cap_gap)}]
    set fp(cap_y1) [expr {$fp(cap_y0) + $cap_h}]
    set fp(rfn_y0) [expr {$fp(cap_y1) + $fp(cap_gap)}]

    # A switch unit taller than the capacitor row brings its vss bar up to
    # the rfn junction's anode, so the rfn bus then moves up to clear it
    set bar [expr {($fp(cap_y0) + $fp(cap_y1)) / 2.0 + [dict get $fp(sgeo) top_y]}]
    set fp(rfn_y0) [expr {max($fp(rfn_y0), [draw::snap [expr {$bar + 2.0}]])}]
    set fp(rfn_y1) [expr {$fp(rfn_y0) + $fp(bus)}]
    set fp(ring_y0) [expr {$fp(rfn_y1) + 1.0}]
    set fp(vl_y) [expr {$fp(ring_y0) + $band / 2.0}]
    set fp(tub_y0) [expr {$fp(ring_y0) + $band}]

    set ngeo $fp(ngeo)
    set pgeo $fp(pgeo)
    set fp(ty_n) [expr {$fp(tub_y0) + [dict get $ngeo ring_y] + 0.75}]
    set tracks [stage::pair_tracks $ngeo $fp(ty_n)]
    set fp(track_nx) [dict get $tracks x]
    set fp(track_ny) [dict get $tracks y]
    set fp(rail_n)   [dict get $tracks rail]
    set fp(tub_y1) [expr {max($fp(rail_n) + 0.3, \
        $fp(ty_n) + [dict get $ngeo well_y] + 0.35)}]
    set fp(tub_margin_x) [expr {[dict get $ngeo well_x] + 0.35}]
    set dnw_top [expr {$fp(tub_y1) + $fp(dnw_inside)}]

    set fp(ty_p) [expr {$dnw_top + $fp(dnw_to_nwell) + [dict get $pgeo well_y]}]
    set tracks [stage::pair_tracks $pgeo $fp(ty_p)]
    set fp(track_px) [dict get $tracks x]
    set fp(track_py) [dict get $tracks y]
    set fp(rail_p)   [dict get $tracks rail]
    set fp(top) [expr {$fp(rail_p) + 0.5}]

    # columns from the left: switch, then one column of two capacitors per stage
    set sgeo $fp(sgeo)
    set units 0
    foreach count $fp(segments) {
        incr units $count
    }
    set fp(switch_y) [expr {($fp(cap_y0) + $fp(cap_y1)) / 2.0}]
    set fp(switch_x0) [expr {$fp(pin_x1) + 1.0 + [dict get $sgeo ring_x]}]
    set last [expr {$fp(switch_x0) + ($units - 1) * [switch::unit_pitch $sgeo]}]
    set first_x [draw::snap [expr {$last + [dict get $sgeo ring_x] + 3.0}]]
    protect::floorplan $sizing
    if {[info exists fp(dcell)]} {
        set half [dict get $fp(dgeo) half]
        set fp(diode_x) [draw::snap [expr {$last + [dict get $sgeo ring_x] + 1.5 + $half}]]
        set first_x [draw::snap [expr {$fp(diode_x) + $half + 3.0}]]
    }

    set spine [expr {max( \
        [stage::pair_offset $ngeo] + [dict get $ngeo well_x], \
        [stage::pair_offset $pgeo] + [dict get $pgeo well_x]) + 1.0}]
    for {set k 1} {$k <= $fp(stages)} {incr k} {
        set x0 [expr {$first_x + ($k - 1) * $fp(pitch)}]
        set fp(cap_x,$k) $x0
        set fp(cap_y,$k) [expr {$x0 + $cap_w + $fp(cap_gap)}]
        set fp(centre,$k) [expr {$x0 + $cap_w + $fp(cap_gap) / 2.0}]
        set fp(spine_x,$k) [expr {$fp(centre,$k) - $spine}]
        set fp(spine_y,$k) [expr {$fp(centre,$k) + $spine}]

        # each top plate must take its whole riser
        set half [expr {$fp(spine_width) / 2.0}]
        if {$fp(spine_x,$k) + $half > $x0 - $bx1 + $tx2
                || $fp(spine_y,$k) - $half < $fp(cap_y,$k) - $bx1 + $tx1} {
            error "stage $k: node risers miss the capacitor top plates"
        }
    }
    for {set k 0} {$k <= $fp(stages)} {incr k} {
        set fp(link,$k) [expr {$first_x + $cap_w + $fp(cap_gap) / 2.0 \
            + ($k - 0.5) * $fp(pitch)}]
    }
    set fp(right) [expr {$fp(link,$fp(stages)) + 0.5}]
}

# ----------------------------------------------------------------------------
# Links between stages and the supply pins
# ----------------------------------------------------------------------------

# The high node of stage k comes down on metal3 to the low node of stage k+1.
proc chain::link {k} {
    global fp
    set x $fp(link,$k)
    draw::vwire metal3 $x $fp(rail_n) $fp(rail_p) 0.5
    draw::stack $x $fp(rail_p) 2 3
    draw::stack $x $fp(rail_n) 2 3
}

proc chain::vl {} {
    global fp
    set x $fp(link,$fp(stages))
    draw::vwire metal3 $x $fp(vl_y) $fp(rail_p) 0.5
    draw::stack $x $fp(rail_p) 2 3
    draw::stack $x $fp(vl_y) 2 3
    draw::hwire metal2 $fp(vl_y) $fp(tub_left) $x 0.6
    set mid [expr {$fp(rail_n) + 1.0}]
    draw::pin vl metal3 [expr {$x - 0.25}] $mid [expr {$x + 0.25}] [expr {$mid + 1.0}]
}

# Stage 1's low rail runs on down to the switch rings, with a substrate tap on
# the way.  vss is the only net that taps the substrate.
proc chain::vss {} {
    global fp
    set x $fp(link,0)
    set bar [expr {$fp(switch_y) + [dict get $fp(sgeo) top_y]}]
    draw::vwire metal2 $x $bar [expr {$fp(rail_n) + 0.16}] 0.5

    set y $fp(ty_n)
    draw::rect psubdiff [expr {$x - 0.3}] [expr {$y - 1.0}] [expr {$x + 0.3}] [expr {$y + 1.0}]
    draw::rect psubdiffcont [expr {$x - 0.085}] [expr {$y - 0.75}] \
        [expr {$x + 0.085}] [expr {$y + 0.75}]
    draw::rect locali [expr {$x - 0.175}] [expr {$y - 0.95}] \
        [expr {$x + 0.175}] [expr {$y + 0.95}]
    draw::rect metal1 [expr {$x - 0.2}] [expr {$y - 0.95}] [expr {$x + 0.2}] [expr {$y + 0.95}]
    draw::rect mcon [expr {$x - 0.085}] [expr {$y - 0.65}] \
        [expr {$x + 0.085}] [expr {$y + 0.65}]
    draw::rect via1 [expr {$x - 0.13}] [expr {$y - 0.6}] [expr {$x + 0.13}] [expr {$y + 0.6}]

    set mid [expr {$fp(rfn_y1) + 0.3}]
    draw::pin vss metal2 [expr {$x - 0.25}] $mid [expr {$x + 0.25}] [expr {$mid + 1.0}]
}

proc chain::buses {} {
    global fp
    draw::rect metal3 0 $fp(rfp_y0) $fp(right) $fp(rfp_y1)
    draw::rect metal3 0 $fp(rfn_y0) $fp(right) $fp(rfn_y1)
    draw::pin rfp metal3 0 $fp(rfp_y0) 1.0 $fp(rfp_y1)
    draw::pin rfn metal3 0 $fp(rfn_y0) 1.0 $fp(rfn_y1)
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc chain::build {sizing} {
    global fp
    floorplan $sizing
    set fp(tub_left) [expr {$fp(centre,1) - [stage::pair_offset $fp(ngeo)] \
        - $fp(tub_margin_x) - $fp(dnw_inside) - $fp(dnw_outside) + 0.4}]

    buses
    for {set k 1} {$k <= $fp(stages)} {incr k} {
        stage::build $k
    }
    for {set k 1} {$k < $fp(stages)} {incr k} {
        link $k
    }
    set x $fp(link,$fp(vdrv_stage))
    set mid [expr {$fp(rail_n) + 1.0}]
    draw::pin vdrv metal3 [expr {$x - 0.25}] $mid [expr {$x + 0.25}] [expr {$mid + 1.0}]
    vl
    vss
    switch::build
    if {[info exists fp(diode_x)]} {
        protect::build $fp(diode_x)
    }
}
