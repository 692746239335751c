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

            # time from Y's rise to within 0.5 mV of the final value
            set trace [measure::read_trace [file join [file dirname $path] settle_trace.dat]]
            foreach {clock figure_name} {4m settle_time_us 8m settle_time_100k_us} {
                set windows [measure::records_of $records window_$clock 2]
                set pairs [measure::records_of $records settle_$clock 2]
                if {[llength $windows] != 1 || [llength $pairs] != 1} {
                    error "expected one window and one sample of the $clock row"
                }
                lassign [lindex $windows 0] start end
                set final [lindex $pairs 0 1]
                figure $figure_name [measure::settle_time_us $trace $start $end $final 0.5e-3]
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
