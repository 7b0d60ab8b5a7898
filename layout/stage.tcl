# ============================================================================
# stage.tcl                    One CCDD stage of the rectifier
# ============================================================================

namespace eval stage {}

# ----------------------------------------------------------------------------
# Cross-coupled pair
# ----------------------------------------------------------------------------

# Device a (left) has drain x and gate y, device b (right) drain y and gate x.
# Both sources and both guard rings go to the rail.  Tracks on metal2: x above
# the pair, the rail above that, y below the pair.
proc stage::pair_tracks {geo ty} {
    set ring_y [dict get $geo ring_y]
    set track_x [expr {$ty + $ring_y + 0.45}]
    dict create \
        x    $track_x \
        rail [expr {$track_x + 0.75}] \
        y    [expr {$ty - $ring_y - 0.45}]
}

proc stage::pair_offset {geo} {
    return [expr {[dict get $geo ring_x] + 0.7}]
}

proc stage::pair {names cells geo tx ty spine_x spine_y rail_west rail_east} {
    lassign $names name_a name_b
    lassign $cells cell_a cell_b
    dict with geo {}
    set offset [pair_offset $geo]
    set ax [expr {$tx - $offset}]
    set bx [expr {$tx + $offset}]
    set tracks [pair_tracks $geo $ty]
    set track_x    [dict get $tracks x]
    set track_rail [dict get $tracks rail]
    set track_y    [dict get $tracks y]
    set shift [expr {($sd_y2 - $sd_y1) / 4.0}]
    set jog_a [expr {$ax + $ring_x + 0.25}]
    set jog_b [expr {$bx - $ring_x - 0.25}]

    draw::place $cell_a $name_a $ax $ty
    draw::place $cell_b $name_b $bx $ty

    # sources and rings
    set rail_a [expr {$ax + $side_x}]
    set rail_b [expr {$bx - $side_x}]
    draw::hwire metal1 $ty $rail_a [expr {$ax + $sdl_x}] 0.23
    draw::hwire metal1 $ty [expr {$bx + $sdr_x}] $rail_b 0.23
    draw::vwire metal1 $rail_a $ty $track_rail 0.26
    draw::vwire metal1 $rail_b $ty $track_rail 0.26
    draw::stack $rail_a $track_rail 1 2
    draw::stack $rail_b $track_rail 1 2
    draw::hwire metal2 $track_rail $rail_west $rail_east 0.32

    # node x
    draw::hwire metal1 [expr {$ty + $shift}] [expr {$ax + $sdr_x}] \
        [expr {$jog_a + 0.13}] 0.23
    draw::vwire metal1 $jog_a [expr {$ty + $shift - 0.115}] $track_x 0.26
    draw::stack $jog_a $track_x 1 2
    draw::vwire metal1 [expr {$bx + $gate_x}] [expr {$ty + $gate_y}] $track_x 0.26
    draw::stack [expr {$bx + $gate_x}] $track_x 1 2
    draw::hwire metal2 $track_x $spine_x [expr {$bx + $gate_x}] 0.32
    draw::stack $spine_x $track_x 2 4

    # node y
    draw::hwire metal1 [expr {$ty - $shift}] [expr {$jog_b - 0.13}] \
        [expr {$bx + $sdl_x}] 0.23
    draw::vwire metal1 $jog_b $track_y [expr {$ty - $shift + 0.115}] 0.26
    draw::stack $jog_b $track_y 1 2
    draw::vwire metal1 [expr {$ax + $gate_x}] $track_y [expr {$ty - $gate_y}] 0.26
    draw::stack [expr {$ax + $gate_x}] $track_y 1 2
    draw::hwire metal2 $track_y [expr {$ax + $gate_x}] $spine_y 0.32
    draw::stack $spine_y $track_y 2 4

    # the unused gate pads are under the metal1 minimum area
    draw::vwire metal1 [expr {$ax + $gate_x}] [expr {$ty + $gate_y - 0.115}] \
        [expr {$ty + $gate_y + 0.175}] 0.31
    draw::vwire metal1 [expr {$bx + $gate_x}] [expr {$ty - $gate_y - 0.175}] \
        [expr {$ty - $gate_y + 0.115}] 0.31

    return [dict create ax $ax bx $bx]
}

# ----------------------------------------------------------------------------
# Isolated p-well of the nfet pair
# ----------------------------------------------------------------------------

# The tub interior is p-well inside deep n-well.  The n-well ring that closes
# it is drawn by stage::dnw_ring.
proc stage::tub {inner} {
    lassign $inner x1 y1 x2 y2
    set grow $::fp(dnw_inside)
    draw::rect dnwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
        [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    draw::rect pwell $x1 $y1 $x2 $y2
}

proc stage::ring_sides {x1 y1 x2 y2 width layer} {
    draw::rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    draw::rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    draw::rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    draw::rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
}

# Contacts run along each side but stop short of the corners, so that the
# cut arrays of two sides never meet.
proc stage::ring_contacts {x1 y1 x2 y2 width layer} {
    set half [expr {$width / 2.0}]
    set end 0.5
    draw::rect $layer [expr {$x1 - $half}] [expr {$y1 + $end}] \
        [expr {$x1 + $half}] [expr {$y2 - $end}]
    draw::rect $layer [expr {$x2 - $half}] [expr {$y1 + $end}] \
        [expr {$x2 + $half}] [expr {$y2 - $end}]
    draw::rect $layer [expr {$x1 + $end}] [expr {$y1 - $half}] \
        [expr {$x2 - $end}] [expr {$y1 + $half}]
    draw::rect $layer [expr {$x1 + $end}] [expr {$y2 - $half}] \
        [expr {$x2 - $end}] [expr {$y2 + $half}]
}

# n-well ring over the deep n-well edge, with n-taps, tied to vl by a via
# strip on its lower side.
proc stage::dnw_ring {inner} {
    lassign $inner x1 y1 x2 y2
    set band [expr {$::fp(dnw_inside) + $::fp(dnw_outside)}]
    set ox1 [expr {$x1 - $band}]
    set oy1 [expr {$y1 - $band}]
    set ox2 [expr {$x2 + $band}]
    set oy2 [expr {$y2 + $band}]
    ring_sides $ox1 $oy1 $ox2 $oy2 $band nwell

    set inset [expr {$band / 2.0}]
    set cx1 [expr {$ox1 + $inset}]
    set cy1 [expr {$oy1 + $inset}]
    set cx2 [expr {$ox2 - $inset}]
    set cy2 [expr {$oy2 - $inset}]
    foreach {layer width} {nsubdiff 0.41 locali 0.29 metal1 0.40} {
        set half [expr {$width / 2.0}]
        ring_sides [expr {$cx1 - $half}] [expr {$cy1 - $half}] \
            [expr {$cx2 + $half}] [expr {$cy2 + $half}] $width $layer
    }
    ring_contacts $cx1 $cy1 $cx2 $cy2 0.17 nsubdiffcont
    ring_contacts $cx1 $cy1 $cx2 $cy2 0.17 mcon

    draw::hwire metal2 $cy1 [expr {$cx1 + 0.4}] [expr {$cx2 - 0.4}] 0.60
    draw::hwire via1 $cy1 [expr {$cx1 + 0.6}] [expr {$cx2 - 0.6}] 0.26
}

# ----------------------------------------------------------------------------
# Pump capacitors
# ----------------------------------------------------------------------------

proc stage::pump_cap {k side} {
    set cell $::fp(cap_cell)
    lassign [dict get $::fp(cap_geo) bottom] bx1 by1 bx2 by2
    set x0 $::fp(cap_$side,$k)
    draw::place $cell C${side}_$k [expr {$x0 - $bx1}] [expr {$::fp(cap_y0) - $by1}]
}

# Bottom plate to its rf bus on metal3, top plate up to the pair's node on
# metal4.  Cx sits on rfp below, Cy on rfn above.
proc stage::connect_pump_cap {k side} {
    lassign [dict get $::fp(cap_geo) bottom] bx1 by1 bx2 by2
    lassign [dict get $::fp(cap_geo) top] tx1 ty1 tx2 ty2
    set x0 $::fp(cap_$side,$k)
    set x1 [expr {$x0 + $bx2 - $bx1}]
    set plate_top [expr {$::fp(cap_y0) - $by1 + $ty2}]
    if {$side eq "x"} {
        draw::rect metal3 $x0 $::fp(rfp_y1) $x1 $::fp(cap_y0)
        set node $::fp(track_nx)
    } else {
        draw::rect metal3 $x0 $::fp(cap_y1) $x1 $::fp(rfn_y0)
        set node $::fp(track_ny)
    }
    draw::vwire metal4 $::fp(spine_$side,$k) [expr {$plate_top - 0.5}] $node \
        $::fp(spine_width)
}

# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------

proc stage::build {k} {
    set tx $::fp(centre,$k)
    set spine_x $::fp(spine_x,$k)
    set spine_y $::fp(spine_y,$k)
    set west $::fp(link,[expr {$k - 1}])
    set east $::fp(link,$k)

    set placed [pair [list Mnx_$k Mny_$k] $::fp(ncells) $::fp(ngeo) \
        $tx $::fp(ty_n) $spine_x $spine_y [expr {$west - 0.25}] \
        [expr {$tx + [pair_offset $::fp(ngeo)] - [dict get $::fp(ngeo) side_x]}]]
    set inner [list \
        [expr {[dict get $placed ax] - $::fp(tub_margin_x)}] $::fp(tub_y0) \
        [expr {[dict get $placed bx] + $::fp(tub_margin_x)}] $::fp(tub_y1)]
    tub $inner
    dnw_ring $inner

    set placed [pair [list Mpx_$k Mpy_$k] $::fp(pcells) $::fp(pgeo) \
        $tx $::fp(ty_p) $spine_x $spine_y \
        [expr {$tx - [pair_offset $::fp(pgeo)] + [dict get $::fp(pgeo) side_x]}] \
        [expr {$east + 0.25}]]
    set well_x [dict get $::fp(pgeo) well_x]
    set well_y [dict get $::fp(pgeo) well_y]
    draw::rect nwell [expr {[dict get $placed ax] - $well_x}] \
        [expr {$::fp(ty_p) - $well_y}] [expr {[dict get $placed bx] + $well_x}] \
        [expr {$::fp(ty_p) + $well_y}]

    # x and y from the nfet pair up to the pfet pair
    draw::vwire metal4 $spine_x $::fp(track_nx) $::fp(track_px) $::fp(spine_width)
    draw::vwire metal4 $spine_y $::fp(track_ny) $::fp(track_py) $::fp(spine_width)

    foreach side {x y} {
        pump_cap $k $side
        connect_pump_cap $k $side
    }
}
