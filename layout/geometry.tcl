# Layout geometry helpers

# These procs compute shapes and checks in plain Tcl, so they run in tclsh
# for the tests as well as inside Magic.
namespace eval geometry {
    variable grid 0.005
}

# Round a coordinate to the manufacturing grid
proc geometry::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Read a .mag text into a dict of layer -> list of {x1 y1 x2 y2} in um
proc geometry::parse_mag {text} {
    set scale 0.01
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq ""} {
                error "rect outside a layer section: $line"
            }
            set rect {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend rect [format %.3f [expr {$value * $scale}]]
            }
            dict lappend layers $layer $rect
        }
    }
    return $layers
}

# Bounding box of a list of rectangles
proc geometry::bbox {rects} {
    if {[llength $rects] == 0} {
        error "bounding box of no rectangles"
    }
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Describe a generated MOS from its layers: source and drain strips from
# left to right, gate contacts, guard ring and well, relative to its centre
proc geometry::mos_shape {layers} {
    foreach layer {viali locali} {
        if {![dict exists $layers $layer]} {
            error "generated device has no $layer"
        }
    }
    set strips {}
    set gates {}
    foreach rect [dict get $layers viali] {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1 + 0.001} {
            lappend strips $rect
        } else {
            lappend gates $rect
        }
    }
    if {[llength $strips] < 2 || [llength $gates] < 1} {
        error "generated device has [llength $strips] diffusion and [llength $gates] gate contacts"
    }
    set strips [lsort -real -index 0 $strips]
    set gates [lsort -real -index 0 $gates]

    set diffusion {}
    foreach rect $strips {
        lassign $rect x1 y1 x2 y2
        lappend diffusion [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
    }
    lassign [bbox $gates] gate_left y1 gate_right y2
    set gate_y [expr {($y1 + $y2) / 2.0}]

    set ring [bbox [dict get $layers locali]]
    set outline $ring
    if {[dict exists $layers nwell]} {
        set outline [bbox [dict get $layers nwell]]
    }
    return [dict create diffusion $diffusion gate_left [expr {$gate_left - 0.06}] \
        gate_right [expr {$gate_right + 0.06}] gate_y $gate_y \
        ring $ring outline $outline]
}

# Pick the column that carries a gate up past the ring. The drains rise on
# their own columns, so the gate takes the first source's column, moved
# right where the drain beside it is too close for two via pads.
proc geometry::gate_column {diffusion {clearance 0.6}} {
    set drain [lindex $diffusion 0 0]
    set source [lindex $diffusion 1 0]
    set column [expr {max($source, $drain + $clearance)}]
    if {[llength $diffusion] > 2} {
        set next_drain [lindex $diffusion 2 0]
        if {$next_drain - $column < $clearance} {
            error "gate column at $column is too close to the drain at $next_drain"
        }
    }
    return [snap $column]
}

# Describe a generated MIM capacitor: top plate and the bottom plate's
# metal4 strip
proc geometry::mim_shape {layers} {
    foreach layer {mimcapcontact metal3 metal4 via3} {
        if {![dict exists $layers $layer]} {
            error "generated capacitor has no $layer"
        }
    }
    set top [bbox [dict get $layers mimcapcontact]]
    set via [bbox [dict get $layers via3]]
    set strip {}
    foreach rect [dict get $layers metal4] {
        lassign $rect x1 y1 x2 y2
        if {$x1 >= [lindex $via 0] - 0.1} {
            lappend strip $rect
        }
    }
    return [dict create top $top strip [bbox $strip] \
        bottom [bbox [dict get $layers metal3]] outline [bbox [dict get $layers metal3]]]
}

# Describe a generated poly resistor: the centres of its upper and lower
# terminal contacts, and its outline
proc geometry::res_shape {layers} {
    foreach layer {viali locali} {
        if {![dict exists $layers $layer]} {
            error "generated resistor has no $layer"
        }
    }
    set terminals [lsort -real -index 1 [dict get $layers viali]]
    if {[llength $terminals] != 2} {
        error "generated resistor has [llength $terminals] terminal contacts"
    }
    set centres [lmap rect $terminals {
        lassign $rect x1 y1 x2 y2
        snap [expr {($y1 + $y2) / 2.0}]
    }]
    set outline [bbox [dict get $layers locali]]
    if {[dict exists $layers pwell]} {
        set outline [bbox [dict get $layers pwell]]
    }
    return [dict create lower [lindex $centres 0] upper [lindex $centres 1] outline $outline]
}

# Report columns of different nets in one channel that are too close.
# Each column is {net x}.
proc geometry::column_clashes {columns {clearance 0.55}} {
    set clashes {}
    set sorted [lsort -real -index 1 $columns]
    for {set i 0} {$i < [llength $sorted] - 1} {incr i} {
        lassign [lindex $sorted $i] net x
        for {set j [expr {$i + 1}]} {$j < [llength $sorted]} {incr j} {
            lassign [lindex $sorted $j] other other_x
            if {$other_x - $x >= $clearance} {
                break
            }
            if {$net ne $other} {
                lappend clashes [list $net $x $other $other_x]
            }
        }
    }
    return $clashes
}

# Span of a trunk over its connection points, with a margin for via pads
proc geometry::trunk_span {xs {margin 0.25}} {
    if {[llength $xs] == 0} {
        error "trunk with no connection"
    }
    set xs [lsort -real $xs]
    set left [expr {[lindex $xs 0] - $margin}]
    set right [expr {[lindex $xs end] + $margin}]

    # Lengthen a short trunk to the least metal3 area (m3.6)
    set short [expr {0.8 - ($right - $left)}]
    if {$short > 0} {
        set left [expr {$left - $short / 2.0}]
        set right [expr {$right + $short / 2.0}]
    }
    return [list [snap $left] [snap $right]]
}

# Spines that a trunk meets: those within its points' span, or else the
# nearest one
proc geometry::spines_met {points spines} {
    if {[llength $points] == 0 || [llength $spines] == 0} {
        error "spines_met needs points and spines"
    }
    set points [lsort -real $points]
    set left [lindex $points 0]
    set right [lindex $points end]
    set inside {}
    foreach x $spines {
        if {$x >= $left && $x <= $right} {
            lappend inside $x
        }
    }
    if {[llength $inside] > 0} {
        return $inside
    }
    set nearest ""
    foreach x $spines {
        set distance [expr {min(abs($x - $left), abs($x - $right))}]
        if {$nearest eq "" || $distance < $best} {
            set nearest $x
            set best $distance
        }
    }
    return [list $nearest]
}

# Report nets that share a track with overlapping spans. Each entry is
# {net left right}.
proc geometry::track_overlaps {spans {clearance 0.5}} {
    set overlaps {}
    set sorted [lsort -real -index 1 $spans]
    lassign [lindex $sorted 0] reach_net - reach
    foreach span [lrange $sorted 1 end] {
        lassign $span net left right
        if {$left - $reach < $clearance} {
            lappend overlaps [list $reach_net $net]
        }
        if {$right > $reach} {
            set reach $right
            set reach_net $net
        }
    }
    return $overlaps
}

# Rename nets by a dict of old -> new names
proc geometry::rename_nets {nets renames} {
    lmap net $nets {
        if {[dict exists $renames $net]} {
            dict get $renames $net
        } else {
            set net
        }
    }
}

# Rename the nets of a channel's tracks, where each track is a list of
# nets side by side. A net renamed onto one already placed loses its own
# place, and a track left empty is dropped.
proc geometry::merge_tracks {tracks renames} {
    set seen [dict create]
    set merged {}
    foreach track $tracks {
        set kept {}
        foreach net [rename_nets $track $renames] {
            if {![dict exists $seen $net]} {
                dict set seen $net 1
                lappend kept $net
            }
        }
        if {[llength $kept] > 0} {
            lappend merged $kept
        }
    }
    return $merged
}
