# Drawing procs for Magic

# Devices are placed in rows. Every pin leaves its device on a straight
# column (metal2 for transistors, metal4 for capacitors) into the channel
# above or below the row, where each net has a metal3 trunk on a track named
# in the floorplan. A net that meets more than one channel climbs a metal4
# spine at a column named in the floorplan.
namespace eval draw {
    variable top ""
    variable probe_dir ""
    variable probes 0
    variable shapes [dict create]
    variable pins {}
    variable channels [dict create]
    variable spines [dict create]
    variable spine_ends [dict create]
    variable caps {}
    variable shared {}
    variable pitch 0.8
}

# Paint one rectangle in um
proc draw::rect {layer x1 y1 x2 y2} {
    box values [geometry::snap $x1]um [geometry::snap $y1]um [geometry::snap $x2]um [geometry::snap $y2]um
    paint $layer
}

# Draw a contact or via centred on a point. A via1 on a source or drain
# strip (via1v) takes its extra enclosure above and below, because beside
# it the next strip of a short device is too close.
proc draw::via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via1v 0.13 via2 0.14 via3 0.16} $kind]
    box values [geometry::snap [expr {$x - $half}]]um [geometry::snap [expr {$y - $half}]]um \
        [geometry::snap [expr {$x + $half}]]um [geometry::snap [expr {$y + $half}]]um
    switch $kind {
        mcon {
            sky130::mcon_draw vert
        }
        via1v {
            paint via1
            box grow n 0.05um
            box grow s 0.05um
            paint m1
            paint m2
        }
        default {
            sky130::${kind}_draw
        }
    }
}

# Draw a device once at the origin of a scratch cell and read its shape back
proc draw::probe {model params} {
    variable top
    variable probe_dir
    variable probes
    variable shapes
    set key [list $model $params]
    if {[dict exists $shapes $key]} {
        return [dict get $shapes $key]
    }
    set cell probe_[incr probes]
    load $cell
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
    set here [pwd]
    cd $probe_dir
    save $cell
    cd $here
    set handle [open [file join $probe_dir $cell.mag]]
    set layers [geometry::parse_mag [read $handle]]
    close $handle
    if {[string match *cap_mim* $model]} {
        set shape [geometry::mim_shape $layers]
    } elseif {[string match *res_* $model]} {
        set shape [geometry::res_shape $layers]
    } else {
        set shape [geometry::mos_shape $layers]
    }
    dict set shape cell $cell
    dict set shapes $key $shape
    load $top
    return $shape
}

# Place a generated device by its origin. The generators draw at the
# origin of the edit cell whatever the box, so each is drawn once in its
# own cell and placed as an instance, and the top cell is flattened later.
# A flipped device is mirrored left to right about its origin.
proc draw::place {shape x y {flip 0}} {
    set orientation {}
    if {$flip} {
        set orientation h
    }
    getcell [dict get $shape cell] {*}$orientation child 0 0 parent [geometry::snap $x]um [geometry::snap $y]um
}

# Paint a rectangle given relative to a device's centre, mirrored with it
proc draw::local_rect {layer x y flip x1 y1 x2 y2} {
    if {$flip} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    rect $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# Absolute x of an offset from a device's centre
proc draw::local_x {x flip offset} {
    if {$flip} {
        return [expr {$x - $offset}]
    }
    return [expr {$x + $offset}]
}

# Generator parameters of one drawn MOS
proc draw::mos_params {width length fingers} {
    return [list w [geometry::snap [expr {double($width) / $fingers}]] l $length nf $fingers botc 0]
}

# Record a pin that leaves on a column into a channel
proc draw::pin {net channel x y layer} {
    variable pins
    lappend pins [list $net $channel [geometry::snap $x] [geometry::snap $y] $layer]
}

# Draw a MOS centred on a point, with pads for its drain, gate, source and
# body. Drains and the gate leave upwards, sources and the body downwards.
proc draw::mos {model params x y nets up down {flip 0}} {
    lassign $nets drain gate source body
    set shape [probe $model $params]
    place $shape $x $y $flip
    lassign [dict get $shape ring] ring_left ring_bottom ring_right ring_top

    # Drain and source pads
    set index 0
    foreach strip [dict get $shape diffusion] {
        lassign $strip strip_x strip_bottom strip_top
        set column [local_x $x $flip $strip_x]
        if {$index % 2 == 0} {
            set via_y [expr {$y + $strip_top - 0.18}]
            via via1v $column $via_y
            pin $drain $up $column $via_y metal2
        } else {
            set via_y [expr {$y + $strip_bottom + 0.18}]
            via via1v $column $via_y
            pin $source $down $column $via_y metal2
        }
        incr index
    }

    # Gate band over the gate contacts, and its riser past the ring
    set gate_y [expr {[dict get $shape gate_y]}]
    set column [geometry::gate_column [dict get $shape diffusion]]
    set right [expr {max([dict get $shape gate_right], $column + 0.115)}]
    local_rect metal1 $x $y $flip [dict get $shape gate_left] [expr {$gate_y - 0.115}] $right [expr {$gate_y + 0.115}]
    set via_y [expr {$ring_top + 0.3}]
    local_rect metal1 $x $y $flip [expr {$column - 0.115}] $gate_y [expr {$column + 0.115}] $via_y
    set column [local_x $x $flip $column]
    via via1 $column [expr {$y + $via_y}]
    pin $gate $up $column [expr {$y + $via_y}] metal2

    # Body tap on the ring's lower side
    set tap_x [local_x $x $flip [expr {$ring_left + 0.3}]]
    set tap_y [expr {$y + $ring_bottom + 0.085}]
    via mcon $tap_x $tap_y
    rect metal1 [expr {$tap_x - 0.18}] [expr {$tap_y - 0.145}] [expr {$tap_x + 0.18}] [expr {$tap_y + 0.145}]
    via via1 $tap_x $tap_y
    pin $body $down $tap_x $tap_y metal2
}

# Draw a MIM capacitor centred on a point. The top plate leaves downwards
# and the bottom plate upwards, each on metal4. A dummy has its plates
# shorted by a metal4 loop over its upper edge, and leaves upwards only.
proc draw::mim {params x y nets up down {flip 0}} {
    variable caps
    lassign $nets top_net bottom_net
    set shape [probe sky130_fd_pr__cap_mim_m3_1 $params]
    place $shape $x $y $flip
    lassign [dict get $shape top] top_left top_bottom top_right top_top
    lassign [dict get $shape strip] strip_left strip_bottom strip_right strip_top
    lassign [dict get $shape outline] left bottom right top
    set x1 [local_x $x $flip $left]
    set x2 [local_x $x $flip $right]
    lappend caps [list [expr {min($x1, $x2)}] [expr {$y + $bottom}] [expr {max($x1, $x2)}] [expr {$y + $top}]]

    set top_x [expr {$top_left + 0.8}]
    set strip_x [expr {($strip_left + $strip_right) / 2.0}]
    if {$top_net eq "dummy"} {
        set loop [expr {$top + 0.5}]
        local_rect metal4 $x $y $flip [expr {$top_x - 0.3}] [expr {$top_top - 0.3}] [expr {$top_x + 0.3}] [expr {$loop + 0.3}]
        local_rect metal4 $x $y $flip [expr {$top_x - 0.3}] [expr {$loop - 0.3}] $strip_right [expr {$loop + 0.3}]
        local_rect metal4 $x $y $flip $strip_left [expr {$strip_top - 0.3}] $strip_right [expr {$loop + 0.3}]
    } else {
        pin $top_net $down [local_x $x $flip $top_x] [expr {$y + $top_bottom + 0.3}] metal4
    }
    pin $bottom_net $up [local_x $x $flip $strip_x] [expr {$y + $strip_top - 0.2}] metal4
}

# Draw a poly resistor centred on a point, standing upright. Its upper
# terminal leaves upwards and its lower one downwards, on metal2. The guard
# ring taps the substrate, which is vss.
proc draw::res {model params x y nets up down {flip 0}} {
    lassign $nets top_net bottom_net
    set shape [probe $model $params]
    place $shape $x $y $flip
    foreach {terminal net channel} [list upper $top_net $up lower $bottom_net $down] {
        set terminal_y [expr {$y + [dict get $shape $terminal]}]
        via via1 $x $terminal_y
        pin $net $channel $x $terminal_y metal2
    }
}

# Declare a channel: its tracks from the bottom up, each a list of nets
# that share it side by side. A shield (=NET) runs the whole width of the
# channel, and a bridge (*NET) joins every spine of its net, as does the
# track of every shared net.
proc draw::channel {name bottom tracks {margin 0.6}} {
    variable channels
    variable pitch
    set index 0
    set nets [dict create]
    set shields {}
    set bridges {}
    set plain {}
    foreach track $tracks {
        set names {}
        foreach net $track {
            switch -- [string index $net 0] {
                = {
                    set net [string range $net 1 end]
                    lappend shields $net
                }
                * {
                    set net [string range $net 1 end]
                    lappend bridges $net
                }
            }
            if {[dict exists $nets $net]} {
                error "net $net twice in channel $name"
            }
            dict set nets $net [geometry::snap [expr {$bottom + $margin + 0.2 + $index * $pitch}]]
            lappend names $net
        }
        lappend plain $names
        incr index
    }
    dict set channels $name [dict create nets $nets tracks $plain shields $shields bridges $bridges]
    return [expr {$bottom + 2 * $margin + 0.4 + max(0, $index - 1) * $pitch}]
}

# Declare spine columns
proc draw::spine {net args} {
    variable spines
    foreach x $args {
        dict lappend spines $net [geometry::snap $x]
    }
}

# Height of a channel with this many tracks
proc draw::channel_height {count {margin 0.6}} {
    variable pitch
    return [expr {2 * $margin + 0.4 + max(0, $count - 1) * $pitch}]
}

# Draw every column, trunk and spine, and check them on the way. A trunk
# meets the spines of its net that lie within its pins' span, or else the
# nearest one, so each half of the core reaches its own spines.
proc draw::route {} {
    variable pins
    variable channels
    variable spines
    variable spine_ends
    variable caps
    variable shared

    # Group connection points by channel and net
    set points [dict create]
    set columns [dict create]
    foreach pin $pins {
        lassign $pin net channel x y layer
        if {![dict exists $channels $channel]} {
            error "pin of $net at $x names no channel $channel"
        }
        if {![dict exists $channels $channel nets $net]} {
            error "net $net has no track in channel $channel (pin at $x $y)"
        }
        dict lappend points [list $channel $net] $x
        dict lappend columns $channel [list $net $x $layer]
    }

    # Check columns in each channel
    dict for {channel list} $columns {
        foreach layer {metal2 metal4} clearance {0.55 0.9} {
            set same {}
            foreach column $list {
                if {[lindex $column 2] eq $layer} {
                    lappend same [lrange $column 0 1]
                }
            }
            set clashes [geometry::column_clashes $same $clearance]
            if {[llength $clashes] > 0} {
                error "columns too close in channel $channel: $clashes"
            }
        }
    }

    # Stretch each shield over every pin of its channel
    dict for {channel info} $channels {
        set all {}
        dict for {key xs} $points {
            if {[lindex $key 0] eq $channel} {
                lappend all {*}$xs
            }
        }
        foreach net [dict get $info shields] {
            if {[llength $all] == 0} {
                error "shield $net in channel $channel has nothing to span"
            }
            dict set points [list $channel $net] [geometry::trunk_span $all 0]
        }
    }

    # Attach spines to trunks
    set attached [dict create]
    set trunk_count [dict create]
    dict for {channel info} $channels {
        dict for {net y} [dict get $info nets] {
            dict incr trunk_count $net
            set key [list $channel $net]
            if {![dict exists $spines $net]} {
                continue
            }
            set xs [dict get $spines $net]
            set chosen {}
            if {$net in [dict get $info bridges] || $net in $shared} {
                set chosen $xs
            } elseif {[dict exists $points $key]} {
                set chosen [geometry::spines_met [dict get $points $key] $xs]
            }
            foreach x $chosen {
                dict lappend points $key $x
                dict lappend attached [list $net $x] $y
            }
        }
    }
    dict for {net count} $trunk_count {
        if {$count > 1 && ![dict exists $spines $net]} {
            error "net $net has trunks in $count channels and no spine"
        }
    }

    # Columns from pins to trunks
    foreach pin $pins {
        lassign $pin net channel x y layer
        set y_track [dict get $channels $channel nets $net]
        if {$layer eq "metal4"} {
            lappend caps [list $x [expr {min($y, $y_track)}] $x [expr {max($y, $y_track)}]]
        }
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - 0.1}] [expr {min($y, $y_track)}] [expr {$x + 0.1}] [expr {max($y, $y_track)}]
            via via2 $x $y_track
        } else {
            rect metal4 [expr {$x - 0.3}] [expr {min($y, $y_track)}] [expr {$x + 0.3}] [expr {max($y, $y_track)}]
            via via3 $x $y_track
        }
    }

    # Draw the trunks, checking for overlap within each track
    dict for {channel info} $channels {
        foreach track [dict get $info tracks] {
            set spans {}
            foreach net $track {
                set key [list $channel $net]
                if {![dict exists $points $key]} {
                    if {![dict exists $spines $net]} {
                        error "track for $net in channel $channel has no connection"
                    }
                    puts "note: track for $net in channel $channel has no pin and is left out"
                    continue
                }
                lassign [geometry::trunk_span [dict get $points $key]] left right
                set y [dict get $info nets $net]
                rect metal3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
                lappend spans [list $net $left $right]
            }
            if {[llength $spans] > 1} {
                set overlaps [geometry::track_overlaps $spans]
                if {[llength $overlaps] > 0} {
                    error "nets overlap on a track of channel $channel: $overlaps"
                }
            }
        }
    }

    # Draw each spine between its lowest and highest trunk, clear of the
    # capacitors' metal4. A spine that meets no trunk is left out.
    set spine_ends [dict create]
    dict for {net xs} $spines {
        foreach x $xs {
            if {![dict exists $attached [list $net $x]]} {
                puts "note: spine of $net at $x meets no trunk and is left out"
                continue
            }
            set ys [lsort -real [dict get $attached [list $net $x]]]
            set bottom [expr {[lindex $ys 0] - 0.5}]
            set top [expr {[lindex $ys end] + 0.5}]
            foreach cap $caps {
                lassign $cap left cap_bottom right cap_top
                if {$x + 0.9 > $left && $x - 0.9 < $right && $top > $cap_bottom && $bottom < $cap_top} {
                    error "spine of $net at $x crosses a capacitor or its column"
                }
            }
            rect metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
            foreach y $ys {
                via via3 $x $y
            }
            dict lappend spine_ends $net [list $x [lindex $ys end]]
        }
    }
}

# Label a port on the top end of its net's first drawn spine
proc draw::port {net index} {
    variable spine_ends
    if {![dict exists $spine_ends $net]} {
        error "port $net has no spine"
    }
    lassign [lindex [dict get $spine_ends $net] 0] x top
    box values [geometry::snap [expr {$x - 0.2}]]um [geometry::snap [expr {$top - 0.2}]]um \
        [geometry::snap [expr {$x + 0.2}]]um [geometry::snap [expr {$top + 0.2}]]um
    magic::label $net center metal4
    magic::port make $index
}
