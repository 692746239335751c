# README table tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts readme_tables.tcl]

test replace-block {the block between the markers is replaced, the rest kept} -body {
    replace_block "head\n<!-- results begin -->\nold\n<!-- results end -->\ntail" results new
} -result "head\n<!-- results begin -->\nnew\n<!-- results end -->\ntail"

test replace-missing-markers {a README without markers is an error} -body {
    replace_block "head\ntail" results new
} -returnCodes error -result {README.md has no results markers}

test replace-swapped-markers {an end marker before the begin marker is an error} -body {
    replace_block "<!-- results end -->\n<!-- results begin -->" results new
} -returnCodes error -result {README.md has no results markers}

test results-rows {only table lines are kept, and the run is named} -body {
    set body [results_body "run A" "# title\n| a | b |\n|---|---|\n| 1 | 2 |\nnote"]
    list [string match "Figures from run A.*" $body] [llength [regexp -all -inline {\n\|} $body]]
} -result {1 3}

test results-empty {a table with no rows is an error} -body {
    results_body "run A" "| a | b |\n|---|---|"
} -returnCodes error -result {the sign-off table has no rows}

test benches-rows {each bench gets its rounded CPU time and its exit status} -body {
    set body [benches_body "run A" "column 14.6 0\nnoise 120.2 1"]
    list [string match "*| column | 15 | 0 |*" $body] [string match "*| noise | 120 | 1 |*" $body]
} -result {1 1}

test benches-garbled {a time that is not a number is an error} -body {
    benches_body "run A" "column fast 0"
} -returnCodes error -match glob -result {bad bench time line*}

test benches-no-status {a line without its exit status is an error} -body {
    benches_body "run A" "column 14.6"
} -returnCodes error -match glob -result {bad bench time line*}

test benches-empty {no bench times is an error} -body {
    benches_body "run A" ""
} -returnCodes error -result {no bench times}

cleanupTests
