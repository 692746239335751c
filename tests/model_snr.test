# Model SNR sweep tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_snr.tcl]

# Sine of amplitude one in bin 137 of 2500, a smaller sine in another bin
# as its noise, and an offset
proc record {amplitude {noise 0.01} {noise_bin 300} {offset 0.5} {count 2500} {cycles 137}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        lappend samples [expr {$offset + $amplitude * sin(2.0 * $pi * $cycles * $index / $count + 0.3)
            + $noise * cos(2.0 * $pi * $noise_bin * $index / $count)}]
    }
    return $samples
}

test snr-known {a sine 100 times its noise reads 40 dB} -body {
    format %.3f [snr::coherent_snr_db [record 1.0] 137]
} -result 40.000

test snr-double {twice the sine reads 6.02 dB more} -body {
    format %.3f [snr::coherent_snr_db [record 2.0] 137]
} -result 46.021

test snr-wrong-bin {the record read in its noise's bin is -40 dB} -body {
    format %.3f [snr::coherent_snr_db [record 1.0] 300]
} -result -40.000

test snr-no-noise {a record with no noise beside its sine fails} -body {
    snr::coherent_snr_db [record 1.0 0.0] 137
} -returnCodes error -match glob -result {*no noise*}

test snr-fractional {a fractional number of cycles fails} -body {
    snr::coherent_snr_db [record 1.0] 137.5
} -returnCodes error -match glob -result {*not a coherent record*}

test snr-too-many-cycles {cycles beyond half the record fail} -body {
    snr::coherent_snr_db [record 1.0] 1300
} -returnCodes error -match glob -result {*not a coherent record*}

test snr-few {a short record fails} -body {
    snr::coherent_snr_db {1 2 3} 1
} -returnCodes error -match glob -result {*too few*}

test snr-garbled {a sample that is not a number fails} -body {
    snr::coherent_snr_db [lreplace [record 1.0] 5 5 nan] 137
} -returnCodes error -match glob -result {*not a number*}

test levels-span {a 350 mV sine spans 0 to 350 mV of swing below the reset level} -body {
    set levels [snr::sine_levels 1.0 0.35 137 2500]
    set differences [lmap level $levels {expr {[lindex $level 0] - [lindex $level 1]}}]
    list [llength $levels] [format %.4f [tcl::mathfunc::min {*}$differences]] \
        [format %.4f [tcl::mathfunc::max {*}$differences]] [lindex $levels 0 0]
} -result {2500 0.0000 0.3500 1.0}

test levels-snr {the levels' own sine is found in its bin} -body {
    set levels [snr::sine_levels 1.0 0.1 137 2500]
    set samples {}
    set index 0
    foreach level $levels {
        lappend samples [expr {[lindex $level 0] - [lindex $level 1] + 0.001 * cos(2.0 * acos(-1.0) * 50 * $index / 2500)}]
        incr index
    }
    format %.3f [snr::coherent_snr_db $samples 137]
} -result 33.979

test bench-unfinished {a model bench run without its figures fails} -setup {
    set folder [makeDirectory unfinished_run]
    makeFile "model: running model_ramp.sp\n" command.log $folder
} -body {
    snr::bench_parameters $folder
} -cleanup {
    removeDirectory unfinished_run
} -returnCodes error -match glob -result {*did not finish*}

cleanupTests
