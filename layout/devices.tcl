# ============================================================================
# devices.tcl                  Kit device cells and drawing primitives
# ============================================================================

namespace eval draw {
    variable grid   0.005
    variable cells
    variable shapes
    array set cells  {}
    array set shapes {}
}

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round(double($value) / $grid) * $grid}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc draw::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Metal pads go down before the cuts, so that no pad is painted over a cut.
proc draw::stack {x y bottom top} {
    array set pad {1 0.32 2 0.37 3 0.50 4 0.50}
    array set cut {1 0.26 2 0.28 3 0.32}
    for {set level $bottom} {$level <= $top} {incr level} {
        square metal$level $x $y $pad($level)
    }
    for {set level $bottom} {$level < $top} {incr level} {
        square via$level $x $y $cut($level)
    }
}

proc draw::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Kit device cells
# ----------------------------------------------------------------------------

# One generated cell per model and parameter set, placed by getcell.  The
# cell is written once and read back, so that every terminal position below
# follows the kit generator for any width or length.
proc draw::device {model args} {
    variable cells
    set key [concat $model $args]
    if {[info exists cells($key)]} {
        return $cells($key)
    }

    set before [cellname list allcells]
    box 0 0 0 0
    magic::gencell sky130::$model probe_instance {*}$args
    select cell probe_instance
    delete
    set cell ""
    foreach child [cellname list allcells] {
        if {[string match "${model}_*" $child] && [lsearch $before $child] < 0} {
            set cell $child
        }
    }
    if {$cell eq ""} {
        error "no cell generated for $model $args"
    }
    writeall force $cell
    read_shapes $cell
    set cells($key) $cell
    return $cell
}

proc draw::read_shapes {cell} {
    variable shapes
    set handle [open $cell.mag r]
    set unit 0.01
    set layer ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line \
                -> x1 y1 x2 y2]} {
            lappend shapes($cell,$layer) [list [expr {$x1 * $unit}] \
                [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $handle
}

proc draw::shapes {cell layers} {
    variable shapes
    set found {}
    foreach layer $layers {
        if {[info exists shapes($cell,$layer)]} {
            set found [concat $found $shapes($cell,$layer)]
        }
    }
    if {[llength $found] == 0} {
        error "cell $cell has no shapes on $layers"
    }
    return $found
}

proc draw::bounds {rects} {
    set xa 1e9; set ya 1e9; set xb -1e9; set yb -1e9
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set xa [expr {min($xa, $x1)}]
        set ya [expr {min($ya, $y1)}]
        set xb [expr {max($xb, $x2)}]
        set yb [expr {max($yb, $y2)}]
    }
    return [list $xa $ya $xb $yb]
}

proc draw::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Terminal geometry of a one-finger MOS cell with its guard ring, relative to
# the cell origin.
proc draw::mos_geometry {cell} {
    set sd [lsort -real -index 0 [lmap r [shapes $cell {ndiffc pdiffc}] {
        concat [centre $r] $r
    }]]
    if {[llength $sd] != 2} {
        error "cell $cell: expected two diffusion contacts, found [llength $sd]"
    }
    lassign [lindex $sd 0] sdl_x - - y1 - y2
    lassign [lindex $sd 1] sdr_x
    set gates [lsort -real -index 1 [lmap r [shapes $cell polycont] {centre $r}]]
    set taps [shapes $cell {psubdiff psubdiffcont nsubdiff nsubdiffcont}]
    lassign [bounds $taps] rxa rya rxb ryb
    set contacts [lmap r [shapes $cell {psubdiffcont nsubdiffcont}] {centre $r}]
    set side [lindex [lsort -real -index 0 $contacts] 0 0]
    set top [lindex [lsort -real -index 1 $contacts] end 1]
    lassign [bounds [shapes $cell {pwell nwell}]] wxa wya wxb wyb

    dict create \
        sdl_x   $sdl_x \
        sdr_x   $sdr_x \
        sd_y1   $y1 \
        sd_y2   $y2 \
        gate_x  [lindex $gates end 0] \
        gate_y  [lindex $gates end 1] \
        ring_x  [expr {max(-$rxa, $rxb)}] \
        ring_y  [expr {max(-$rya, $ryb)}] \
        side_x  $side \
        top_y   $top \
        well_x  [expr {max(-$wxa, $wxb)}] \
        well_y  [expr {max(-$wya, $wyb)}]
}

# Plate geometry of a MIM cell: bottom plate (metal3) and the top-plate
# contact area under metal4, relative to the cell origin.
proc draw::cap_geometry {cell} {
    dict create \
        bottom [bounds [shapes $cell metal3]] \
        top    [bounds [shapes $cell mimcapcontact]]
}

proc draw::place {cell name x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
}
