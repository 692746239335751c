# Sequencer reset test log reader tests

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tb seq_reset.tcl]

# Build a log from its counts and marker lines
proc reset_log {unknown levels {errors 0} {scenarios 14} {extra ""}} {
    set log "reset test: power-up in fast mode\n$extra"
    append log "scenarios = $scenarios\nerrors = $errors\n"
    append log "level_errors = $levels\nunknown_outputs = $unknown\n"
    return $log
}

# Logs of a passing and a failing run
test seq_reset-1.1 {a clean log reads zero} -body {
    seq_reset::figures [reset_log 0 0]
} -result {unknown_outputs 0 level_errors 0}

test seq_reset-1.2 {unknown outputs and level errors are read apart} -body {
    seq_reset::figures [reset_log 2 1 0 14 "UNKNOWN power-up in fast mode: smp is x at 0.875 us\nUNKNOWN power-up in slow mode: smp is x at 39.125 us\nLEVEL random register levels: az is 0 in reset, expected 1\n"]
} -result {unknown_outputs 2 level_errors 1}

test seq_reset-1.3 {twelve unknown outputs are not read as one or two} -body {
    dict get [seq_reset::figures [reset_log 12 0 0 14 [string repeat "UNKNOWN a scenario: y is x\n" 12]]] unknown_outputs
} -result 12

# Missing and garbled logs
test seq_reset-2.1 {an empty log fails} -body {
    seq_reset::figures ""
} -returnCodes error -result "test printed no errors"

test seq_reset-2.2 {a log cut before its counts fails} -body {
    seq_reset::figures "reset test: power-up in fast mode\nscenarios = 14\nerrors = 0\n"
} -returnCodes error -result "test printed no unknown_outputs"

test seq_reset-2.3 {a count that is not a number fails} -body {
    seq_reset::figures [reset_log x 0]
} -returnCodes error -match glob -result "*not a number*"

test seq_reset-2.4 {a negative count fails} -body {
    seq_reset::figures [reset_log -1 0]
} -returnCodes error -match glob -result "*not a number*"

test seq_reset-2.5 {a count printed twice fails} -body {
    seq_reset::figures "[reset_log 0 0]unknown_outputs = 0\n"
} -returnCodes error -result "test printed unknown_outputs 2 times"

test seq_reset-2.6 {a count below its lines fails} -body {
    seq_reset::figures [reset_log 0 0 0 14 "UNKNOWN power-up in fast mode: smp is x at 0.875 us\n"]
} -returnCodes error -result "test counted 0 unknown_outputs but printed 1 UNKNOWN lines"

test seq_reset-2.7 {a count above its lines fails} -body {
    seq_reset::figures [reset_log 0 3 0 14 "LEVEL random register levels: az is 0 in reset, expected 1\n"]
} -returnCodes error -result "test counted 3 level_errors but printed 1 LEVEL lines"

test seq_reset-2.8 {a test that could not run as planned fails} -body {
    seq_reset::figures [reset_log 0 0 1 14 "ERROR reset during Y in fast mode: y never became 1 within 3200 clocks\n"]
} -returnCodes error -result "test reported 1 errors"

test seq_reset-2.9 {a test with no scenario fails} -body {
    seq_reset::figures [reset_log 0 0 0 0]
} -returnCodes error -result "test ran no scenario"

test seq_reset-2.10 {a count inside another line is not read} -body {
    seq_reset::figures [string map {"\nunknown_outputs" "\nprefix unknown_outputs"} [reset_log 0 0]]
} -returnCodes error -result "test printed no unknown_outputs"

cleanupTests
