# README table tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc scripts readme_tables.tcl]
source [file join $root doc scripts run_times.tcl]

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

test benches-rows {each bench gets its runs and their wall time} -body {
    set body [benches_body "run A" "column 4 62\nnoise 8 301"]
    list [string match "*| column | 4 | 62 |*" $body] [string match "*| noise | 8 | 301 |*" $body]
} -result {1 1}

test benches-garbled {a time that is not a number is an error} -body {
    benches_body "run A" "column 4 fast"
} -returnCodes error -match glob -result {bad bench time line*}

test benches-no-runs {a line without its count of runs is an error} -body {
    benches_body "run A" "column 62"
} -returnCodes error -match glob -result {bad bench time line*}

test benches-empty {no bench times is an error} -body {
    benches_body "run A" ""
} -returnCodes error -result {no bench times}

test run-times {runs are counted and their spans summed} -body {
    set spec [makeDirectory spec_case]
    foreach {bench corner first last} {column tt run.sp run.log column ss run.sp run.log noise tt command.log.cmd command.log} {
        set folder [file join $spec $bench $corner]
        file mkdir $folder
        close [open [file join $folder $first] w]
        close [open [file join $folder $last] w]
        file mtime [file join $folder $first] 1000
        file mtime [file join $folder $last] 1030
    }
    run_times::bench_lines $spec
} -cleanup {
    removeDirectory spec_case
} -result {{column 2 60} {noise 1 30}}

test run-times-no-log {a run folder without its log is an error} -body {
    set spec [makeDirectory spec_case]
    file mkdir [file join $spec column tt]
    close [open [file join $spec column tt run.sp] w]
    run_times::bench_lines $spec
} -cleanup {
    removeDirectory spec_case
} -returnCodes error -match glob -result {no deck and log in *}

cleanupTests
