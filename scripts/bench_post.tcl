# sawcol bench post-processing
#
# Usage: tclsh scripts/bench_post.tcl MODE ?MODE ...?
# Each mode (inl, noise, settle, opcheck) reads its record file from
# $SIGNOFF_DIR, where the deck wrote it.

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
            figure inl_mv [measure::inl_endpoint_mv $points]
        }
        noise {
            set terms [measure::records_with_prefix $records noise.]
            foreach term $terms {
                puts [format "bench_post: term %s %.4g uV" {*}$term]
            }
            figure vn_in_uv [measure::noise_total_uv $terms]
        }
        settle {
            # sampled against final value, one pair for each clock
            foreach {record figure_name} {settle_4m error_mv settle_8m error_100k_mv} {
                if {[dict exists $records $record]} {
                    figure $figure_name [measure::worst_difference_mv [measure::records_of $records $record 2]]
                }
            }
            if {![dict exists $records settle_4m]} {
                error "no settle_4m record"
            }
        }
        opcheck {
            set nodes [measure::records_with_prefix $records op. 2]
            set misses [measure::operating_point_misses $nodes 2.0]
            foreach miss $misses {
                puts [format "bench_post: node %s differs from the transient by %.3f mV" {*}$miss]
            }
            if {[llength $misses] > 0} {
                error "operating point differs from the transient at [llength $misses] nodes"
            }
            puts "bench_post: [llength $nodes] nodes within 2 mV of the transient"
        }
    }
}

set defaults {inl inl.dat noise noise.dat settle settle.dat opcheck op.dat}
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/bench_post.tcl inl|noise|settle|opcheck ..."
    exit 2
}

# Run the modes in order and stop at the first that fails, so a bad
# operating point never lets a noise figure through.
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
