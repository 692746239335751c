# Sequencer bench log reader tests

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tb seq_bench.tcl]

# Log of a passing run
test seq_bench-1.1 {a clean log reads zero} -body {
    seq_bench::failures "sequencer bench: power-up reset at 4 MHz\nfailures = 0\n"
} -result 0

# Log with failures, count and lines agreeing
test seq_bench-1.2 {two failures read as two} -body {
    seq_bench::failures "FAIL row at 21.375 us: r is 1 in tick 9, expected 0\nFAIL 40.125 us: az rises while y is high\nfailures = 2"
} -result 2

test seq_bench-1.3 {twelve failures are not read as one or two} -body {
    seq_bench::failures "[string repeat "FAIL a check\n" 12]failures = 12\n"
} -result 12

# Missing and garbled logs
test seq_bench-2.1 {an empty log fails} -body {
    seq_bench::failures ""
} -returnCodes error -result "bench printed no failure count"

test seq_bench-2.2 {a log cut before the count fails} -body {
    seq_bench::failures "sequencer bench: power-up reset at 4 MHz\nFAIL row at 21.375 us: rs is 0 in tick 1, expected 1\n"
} -returnCodes error -result "bench printed no failure count"

test seq_bench-2.3 {a count that is not a number fails} -body {
    seq_bench::failures "failures = x\n"
} -returnCodes error -match glob -result "*not a number*"

test seq_bench-2.4 {a negative count fails} -body {
    seq_bench::failures "failures = -1\n"
} -returnCodes error -match glob -result "*not a number*"

test seq_bench-2.5 {two counts fail} -body {
    seq_bench::failures "failures = 0\nfailures = 0\n"
} -returnCodes error -result "bench printed 2 failure counts"

test seq_bench-2.6 {a count below the failure lines fails} -body {
    seq_bench::failures "FAIL 40.125 us: az rises while y is high\nfailures = 0\n"
} -returnCodes error -result "bench counted 0 failures but printed 1"

test seq_bench-2.7 {a count above the failure lines fails} -body {
    seq_bench::failures "FAIL 40.125 us: az rises while y is high\nfailures = 3\n"
} -returnCodes error -result "bench counted 3 failures but printed 1"

test seq_bench-2.8 {a count inside another line is not read} -body {
    seq_bench::failures "prefix failures = 0\n"
} -returnCodes error -result "bench printed no failure count"

cleanupTests
