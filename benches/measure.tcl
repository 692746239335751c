# sawcol bench measurements

namespace eval measure {}

# Whole-file read and write, shared by every script. A file that can't be
# read is an error that names it.
proc measure::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read a bench record file. Each line is a name followed by one or more
# numbers, and '#' starts a comment. Any other line is an error, so a
# garbled or truncated file never yields a figure.
proc measure::read_records {path} {
    set text [read_file $path]

    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2} {
            error "$path:$number: no value after '[lindex $words 0]'"
        }
        set values {}
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$path:$number: '$word' is not a number"
            }
            lappend values [expr {double($word)}]
        }
        dict lappend records [lindex $words 0] $values
    }
    if {[dict size $records] == 0} {
        error "record file $path holds no records"
    }
    return $records
}

# Return every record of one name, or fail when there is none.
proc measure::records_of {records name {width 1}} {
    if {![dict exists $records $name]} {
        error "no '$name' record"
    }
    set rows [dict get $records $name]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "'$name' record has [llength $row] values, expected $width"
        }
    }
    return $rows
}

# Deviation of each point from the line through the points with the
# smallest and largest input, as input and deviation, sorted by input
proc measure::endpoint_deviations {points} {
    set sorted [lsort -real -index 0 $points]
    lassign [lindex $sorted 0] x0 y0
    lassign [lindex $sorted end] x1 y1
    if {$x1 - $x0 <= 0.0} {
        error "the points span no input range"
    }
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    return [lmap point $sorted {
        lassign $point x y
        list $x [expr {$y - $y0 - $slope * ($x - $x0)}]
    }]
}

# End-point INL in mV of output against input, both in volts
proc measure::inl_endpoint_mv {points} {
    if {[llength $points] < 3} {
        error "INL needs three points or more, got [llength $points]"
    }
    set worst 0.0
    foreach point [endpoint_deviations $points] {
        set deviation [expr {abs([lindex $point 1])}]
        if {$deviation > $worst} { set worst $deviation }
    }
    return [expr {$worst * 1000.0}]
}

# Replace the lines between a document's begin and end markers of one name
proc measure::replace_block {text name body document} {
    set begin "<!-- $name begin -->"
    set end "<!-- $name end -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$document has no $name markers"
    }
    return "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$body\n[string range $text $last end]"
}

# Root-sum-square of noise terms, each a list of name and microvolts.
proc measure::noise_total_uv {terms} {
    if {[llength $terms] == 0} {
        error "no noise terms"
    }
    set sum 0.0
    foreach term $terms {
        lassign $term name value
        if {$value < 0.0} {
            error "noise term $name is negative ($value uV)"
        }
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# Largest absolute difference in mV between pairs of volts.
proc measure::worst_difference_mv {pairs} {
    if {[llength $pairs] == 0} {
        error "no value pairs"
    }
    set worst 0.0
    foreach pair $pairs {
        lassign $pair first second
        set difference [expr {abs($first - $second) * 1000.0}]
        if {$difference > $worst} { set worst $difference }
    }
    return $worst
}

# Compare the operating point with the transient, node by node. Returns the
# nodes that differ by more than the limit, each with its difference in mV.
proc measure::operating_point_misses {nodes limit_mv} {
    if {[llength $nodes] == 0} {
        error "no nodes to compare"
    }
    set misses {}
    foreach node $nodes {
        lassign $node name transient operating
        set difference [expr {abs($operating - $transient) * 1000.0}]
        if {$difference > $limit_mv} {
            lappend misses [list $name $difference]
        }
    }
    return $misses
}

# Every record whose name starts with a prefix, as a list of name and values.
proc measure::records_with_prefix {records prefix {width 1}} {
    set found {}
    dict for {name rows} $records {
        if {[string first $prefix $name] != 0} continue
        foreach row $rows {
            if {[llength $row] != $width} {
                error "'$name' record has [llength $row] values, expected $width"
            }
            lappend found [list [string range $name [string length $prefix] end] {*}$row]
        }
    }
    if {[llength $found] == 0} {
        error "no record starts with '$prefix'"
    }
    return $found
}

# Lowest and highest swing in mV, from swings in volts.
proc measure::swing_span_mv {swings} {
    if {[llength $swings] == 0} {
        error "no swings"
    }
    set sorted [lsort -real $swings]
    return [list [expr {[lindex $sorted 0] * 1000.0}] [expr {[lindex $sorted end] * 1000.0}]]
}

# Fail when a swing in mV lies outside the range its row is judged over.
proc measure::require_swing {what value_mv low_mv high_mv} {
    if {$value_mv < $low_mv || $value_mv > $high_mv} {
        error [format "%s swing %.2f mV is outside %g to %g mV" $what $value_mv $low_mv $high_mv]
    }
    return $value_mv
}
