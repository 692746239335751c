# Bench measurement tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

# end-point INL
test inl-known-answer {one point 0.5 mV above the end-point line} -body {
    near [measure::inl_endpoint_mv {{0.0 0.0} {0.1 0.1} {0.2 0.2005} {0.35 0.35}}] 0.5
} -result 1

test inl-below-line {a point below the line counts by its size} -body {
    near [measure::inl_endpoint_mv {{0.0 0.0} {0.2 0.1995} {0.35 0.35}}] 0.5
} -result 1

test inl-order {the input order of points does not matter} -body {
    set forward [measure::inl_endpoint_mv {{0.0 0.0} {0.1 0.1003} {0.2 0.2007} {0.35 0.35}}]
    set reverse [measure::inl_endpoint_mv {{0.35 0.35} {0.2 0.2007} {0.1 0.1003} {0.0 0.0}}]
    list [near $forward 0.7] [near $reverse 0.7]
} -result {1 1}

test inl-gain-only {a pure gain error gives no INL} -body {
    near [measure::inl_endpoint_mv {{0.001 0.00098} {0.175 0.1715} {0.35 0.343}}] 0.0
} -result 1

test inl-too-few {two points are not enough} -body {
    measure::inl_endpoint_mv {{0.0 0.0} {0.35 0.35}}
} -returnCodes error -match glob -result {INL needs three points*}

test inl-no-range {equal inputs span no range} -body {
    measure::inl_endpoint_mv {{0.1 0.1} {0.1 0.1} {0.1 0.1}}
} -returnCodes error -match glob -result {*no input range*}

# swing span and range
test swing-span-both-orders {lowest and highest swing in mV whatever the order} -body {
    list [measure::swing_span_mv {0.0004 0.365 0.175}] [measure::swing_span_mv {0.365 0.175 0.0004}]
} -result {{0.4 365.0} {0.4 365.0}}

test swing-span-negative {a dark row below zero is the lowest} -body {
    measure::swing_span_mv {0.2 -0.0005 0.36}
} -result {-0.5 360.0}

test swing-span-empty {no swings is an error} -body {
    measure::swing_span_mv {}
} -returnCodes error -result {no swings}

test swing-range-inside {a swing inside its range is returned} -body {
    measure::require_swing top 365.0 350 380
} -result 365.0

test swing-range-low {a swing below its range is an error} -body {
    measure::require_swing top 349.9 350 380
} -returnCodes error -match glob -result {top swing 349.90 mV is outside 350 to 380 mV}

test swing-range-high {a swing above its range is an error} -body {
    measure::require_swing top 380.1 350 380
} -returnCodes error -match glob -result {*380.10 mV is outside*}

# noise sum
test noise-rss {terms add in root-sum-square} -body {
    near [measure::noise_total_uv {{ota 30.0} {sample 40.0}}] 50.0
} -result 1

test noise-negative {a negative term is refused} -body {
    measure::noise_total_uv {{ota 30.0} {sample -40.0}}
} -returnCodes error -match glob -result {*negative*}

test noise-empty {no terms is an error} -body {
    measure::noise_total_uv {}
} -returnCodes error -result {no noise terms}

# worst difference
test difference-worst-both-orders {the larger difference wins in either order} -body {
    list [near [measure::worst_difference_mv {{0.9 0.9005} {0.9 0.9012}}] 1.2 1e-6] \
         [near [measure::worst_difference_mv {{0.9 0.9012} {0.9 0.9005}}] 1.2 1e-6]
} -result {1 1}

test difference-sign {a value below its reference counts by its size} -body {
    near [measure::worst_difference_mv {{0.3498 0.35}}] 0.2 1e-6
} -result 1

# operating point against transient
test opcheck-limit {only nodes beyond 2 mV are returned, in either order} -body {
    set first [measure::operating_point_misses {{a 0.9 0.9015} {b 0.9 0.9025}} 2.0]
    set second [measure::operating_point_misses {{b 0.9 0.9025} {a 0.9 0.9015}} 2.0]
    list [lindex $first 0 0] [llength $first] [lindex $second 0 0] [llength $second]
} -result {b 1 b 1}

test opcheck-sign {a low operating point counts too} -body {
    lindex [measure::operating_point_misses {{a 0.9 0.897}} 2.0] 0 0
} -result a

# record files
test records-missing {a missing file is an error} -body {
    measure::read_records [file join $cases no_such_folder inl.dat]
} -returnCodes error -match glob -result {*missing}

test records-garbled {a value that is not a number is an error} -body {
    measure::read_records [file join $cases post_inl_garbled inl.dat]
} -returnCodes error -match glob -result {*not a number}

test records-width {a record of the wrong width is an error} -body {
    measure::records_of {point {{0.1 0.1 0.2}}} point 2
} -returnCodes error -match glob -result {*3 values*}

# command line as the sign-off bench runs it
proc post {folder args} {
    set ::env(SIGNOFF_DIR) [file join $::cases $folder]
    set status [catch {exec [info nameofexecutable] [file join $::root benches bench_post.tcl] {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

test post-inl {the INL figure is printed by name} -body {
    lassign [post post_inl_good inl] status output
    list $status [regexp {inl_mv = 0.5\M} $output]
} -result {0 1}

test post-inl-swings {the INL bench prints its lowest and highest swing and the dark level} -body {
    lassign [post post_inl_good inl] status output
    list $status [regexp {swing_min_mv = 0.4\M} $output] [regexp {swing_max_mv = 365\M} $output] \
        [regexp {dark_mv = 0.4\M} $output]
} -result {0 1 1 1}

test post-inl-top-low {an INL sweep that stops below 350 mV fails with no INL figure} -body {
    lassign [post post_inl_top_low inl] status output
    list $status [regexp {inl_mv} $output] [regexp {340.00 mV is outside} $output]
} -result {1 0 1}

test post-garbled {a garbled record file fails the post step} -body {
    lindex [post post_inl_garbled inl] 0
} -result 1

test post-missing {a missing record file fails the post step} -body {
    lindex [post post_settle_good inl] 0
} -result 1

test post-unknown {an unknown mode fails the post step} -body {
    lindex [post post_settle_good opcheck] 0
} -result 1




test post-settle {settling errors for both clocks} -body {
    lassign [post post_settle_good settle] status output
    list $status [regexp {error_mv = 0.2\M} $output] [regexp {error_100k_mv = 1\M} $output]
} -result {0 1 1}

test post-settle-swings {the settling bench prints its lowest and highest swing} -body {
    lassign [post post_settle_good settle] status output
    list $status [regexp {swing_min_mv = 361.1\M} $output] [regexp {swing_max_mv = 365.2\M} $output]
} -result {0 1 1}

test post-settle-swing-high {a settling row above 380 mV fails with no settling figure} -body {
    lassign [post post_settle_swing_high settle] status output
    list $status [regexp {\merror_mv} $output] [regexp {388.20 mV is outside} $output]
} -result {1 0 1}

test post-settle-short {a settle record without the 8 MHz pair fails} -body {
    lindex [post post_settle_short settle] 0
} -result 1

cleanupTests
