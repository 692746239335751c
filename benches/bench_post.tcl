# sawcol bench post-processing

source [file join [file dirname [info script]] measure.tcl]

proc default_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "no record file given and SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc run {mode path} {
    puts "bench_post: $mode from $path"
    set records [measure::read_records $path]
    switch -- $mode {
        inl {
            set points [measure::records_of $records point 2]
            puts "bench_post: [llength $points] points"

            # swing range, from the dark row to the top
            set swings {}
            foreach point $points { lappend swings [lindex $point 0] }
            lassign [measure::swing_span_mv $swings] lowest highest
            figure swing_min_mv $lowest
            figure swing_max_mv $highest
            figure dark_mv $lowest
            measure::require_swing "highest INL" $highest 350 380

            figure inl_mv [measure::inl_endpoint_mv $points]
        }
        settle {
            # every measured row within the settling row's range
            set swings [concat {*}[measure::records_of $records swing 1]]
            lassign [measure::swing_span_mv $swings] lowest highest
            figure swing_min_mv $lowest
            figure swing_max_mv $highest
            measure::require_swing "lowest settling" $lowest 350 380
            measure::require_swing "highest settling" $highest 350 380

            # sampled against final value, one pair for each clock
            foreach {record figure_name} {settle_4m error_mv settle_8m error_100k_mv} {
                figure $figure_name [measure::worst_difference_mv [measure::records_of $records $record 2]]
            }
        }
    }
}

set defaults {inl inl.dat settle settle.dat}
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh benches/bench_post.tcl inl|settle ..."
    exit 2
}

# Run the modes in order and stop at the first that fails
foreach mode $argv {
    if {[catch {
        if {![dict exists $defaults $mode]} {
            error "unknown mode '$mode'"
        }
        run $mode [default_file [dict get $defaults $mode]]
    } message]} {
        puts stderr "bench_post: $message"
        exit 1
    }
}
