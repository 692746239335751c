# Datasheet table tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc scripts datasheet_tables.tcl]
set case [file join $root tests cases datasheet]
set run "run A"

# Copy the good run and the template into a scratch folder
proc scratch_run {} {
    global case
    set folder [makeDirectory datasheet_case]
    file delete -force [file join $folder run]
    file copy [file join $case run_good] [file join $folder run]
    file copy -force [file join $case datasheet.md] [file join $folder datasheet.md]
    return $folder
}

proc generate {folder} {
    global case run
    datasheet::main $run [file join $folder run] [file join $case config] [file join $folder datasheet.md]
    return [measure::read_file [file join $folder datasheet.md]]
}

proc line_of {text pattern} {
    set lines [lsearch -all -inline -glob [split $text \n] $pattern]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines match $pattern"
    }
    return [lindex $lines 0]
}

# whole run
test good-row {a met row keeps its limit, worst and range and gets its source} -setup {
    set folder [scratch_run]
} -body {
    line_of [generate $folder] "| function | Whole column*"
} -cleanup {
    removeDirectory datasheet_case
} -result {| function | Whole column: \|Vout - (Vreset - Vsig)\| | at most 2 | 0.41 | 0.12 to 0.41 | mV | ss_m10C_1v62 | extracted core | met |}

test good-statistic {the offset row names its mismatch statistic} -setup {
    set folder [scratch_run]
} -body {
    line_of [generate $folder] "| offset | Residual*"
} -cleanup {
    removeDirectory datasheet_case
} -result {| offset | Residual output offset | at least -3, at most 3 | 0.35 | -0.16 to 0.35 | mV | tt_27C_1v80, mean and 3 sigma of 30 samples | extracted core | met |}

test good-stretch-miss {a missed stretch row stays missed and marked stretch} -setup {
    set folder [scratch_run]
} -body {
    lindex [split [line_of [generate $folder] "| settle_100k | Settling*"] |] end-1
} -cleanup {
    removeDirectory datasheet_case
} -result { missed (stretch) }

test good-schematic-source {a leaf bench's row comes from the schematic} -setup {
    set folder [scratch_run]
} -body {
    line_of [generate $folder] "| switch | Switch*"
} -cleanup {
    removeDirectory datasheet_case
} -result {| switch | Switch on-resistance | at most 8 | 5.6 |  | kOhm | ss_m10C_1v62 | schematic | met |}

test no-figure {a row without a figure comes out as not measured} -setup {
    set folder [scratch_run]
} -body {
    line_of [generate $folder] "| model | Model*"
} -cleanup {
    removeDirectory datasheet_case
} -result {| model | Model against transistors | at most 1 | not measured |  | mV |  | model against the extracted column | not measured |}

test row-newer-than-run {a configured row missing from the run's table is not measured} -setup {
    set folder [scratch_run]
} -body {
    line_of [generate $folder] "| seq_route | Routing*"
} -cleanup {
    removeDirectory datasheet_case
} -result {| seq_route | Routing violations | at most 0 | not measured |  |  |  | routed netlist | not measured |}

test core-row {the core's own row is listed apart} -setup {
    set folder [scratch_run]
} -body {
    line_of [generate $folder] "| core: *"
} -cleanup {
    removeDirectory datasheet_case
} -result {| core: settle | Core settling | at most 0.5 | 0.001 | 0 to 0.001 | mV | ss_85C_1v62 | extracted core | met |}

test run-named {the table names the run and replaces the old one} -setup {
    set folder [scratch_run]
} -body {
    set text [generate $folder]
    list [string match "*Figures from run A,*" $text] [string match "*old table*" $text] \
        [string match "*Closing line.*" $text]
} -cleanup {
    removeDirectory datasheet_case
} -result {1 0 1}

test figures-block {area and the column's current come from the run} -setup {
    set folder [scratch_run]
} -body {
    set text [generate $folder]
    list [line_of $text "| Area*"] [line_of $text "*fast mode*"] [line_of $text "*slow mode*"]
} -cleanup {
    removeDirectory datasheet_case
} -result {{| Area of the drawn core | 12,346 | um2 |} {| Column supply current, fast mode, typical corner | 19.99 | uA |} {| Column supply current, slow mode, typical corner | 2.54 | uA |}}

test dark-block {the dark level is listed by temperature, coldest first} -setup {
    set folder [scratch_run]
} -body {
    set text [generate $folder]
    lmap line [lsearch -all -inline -regexp [split $text \n] {^\| \w+_-?m?\d+C_\w+ \|}] {
        lindex [split $line |] 1
    }
} -cleanup {
    removeDirectory datasheet_case
} -result {{ ss_m10C_1v62 } { tt_27C_1v80 } { ff_85C_1v98 }}

test dark-order {the order of the figures does not change the table} -body {
    set corners [dict create hot {name hot process ff vdd 1.98 temp 85} cold {name cold process ss vdd 1.62 temp -10}]
    set forward [datasheet::dark_body $run [list {row inl_swing_low where hot value 9.0} {row inl_swing_low where cold value 0.2}] $corners]
    set reverse [datasheet::dark_body $run [list {row inl_swing_low where cold value 0.2} {row inl_swing_low where hot value 9.0}] $corners]
    list [expr {$forward eq $reverse}] [string match "*| cold | ss | 1.62 | -10 | 0.20 |*| hot | ff | 1.98 | 85 | 9.00 |*" $forward]
} -result {1 1}

test dark-unknown-corner {a dark figure at a corner that is not configured is an error} -body {
    datasheet::dark_body $run [list {row inl_swing_low where warm value 1.0}] [dict create]
} -returnCodes error -result {inl_swing_low is given at an unknown corner 'warm'}

# missing and garbled inputs
test missing-values {a run without values.csv fails} -setup {
    set folder [scratch_run]
    file delete [file join $folder run sawcol spec values.csv]
} -body {
    generate $folder
} -cleanup {
    removeDirectory datasheet_case
} -returnCodes error -match glob -result {*values.csv is missing}

test missing-core-table {a run without the core's table fails} -setup {
    set folder [scratch_run]
    file delete [file join $folder run sawcol_core spec table.md]
} -body {
    generate $folder
} -cleanup {
    removeDirectory datasheet_case
} -returnCodes error -match glob -result {*sawcol_core/spec/table.md is missing}

test missing-area {a core report without the area fails} -setup {
    set folder [scratch_run]
    measure::write_file [file join $folder run sawcol_core report.json] {{"figures": {}}}
} -body {
    generate $folder
} -cleanup {
    removeDirectory datasheet_case
} -returnCodes error -match glob -result {*gives no area of sawcol_core}

test missing-markers {a datasheet without its markers fails} -setup {
    set folder [scratch_run]
    measure::write_file [file join $folder datasheet.md] "# Test sheet\n"
} -body {
    generate $folder
} -cleanup {
    removeDirectory datasheet_case
} -returnCodes error -result {the datasheet has no characteristics markers}

test garbled-table-line {a table line with a cell too few fails} -setup {
    set folder [scratch_run]
    set path [file join $folder run sawcol spec table.md]
    measure::write_file $path "[measure::read_file $path]| Switch on-resistance | at most 8 | 5.6 | kOhm | tt | 5.6 | met |\n"
} -body {
    generate $folder
} -cleanup {
    removeDirectory datasheet_case
} -returnCodes error -match glob -result {*table.md:9: 7 cells, expected 8}

test garbled-table-text {a line that is not a table line fails} -setup {
    set folder [scratch_run]
    set path [file join $folder run sawcol spec table.md]
    measure::write_file $path "[measure::read_file $path]run ended early\n"
} -body {
    generate $folder
} -cleanup {
    removeDirectory datasheet_case
} -returnCodes error -match glob -result {*not a table line: run ended early}

test garbled-value {a figure that is not a number fails} -setup {
    set folder [scratch_run]
    set path [file join $folder run sawcol spec values.csv]
    measure::write_file $path "[measure::read_file $path]idd_fast,tt_27C_1v80,nan uA,uA,schematic\n"
} -body {
    generate $folder
} -cleanup {
    removeDirectory datasheet_case
} -returnCodes error -match glob -result {*'nan uA' is not a number}

test garbled-header {a table with another header fails} -body {
    set path [makeFile "| Row | Worst |\n|---|---|\n| a | 1 |" header.md]
    sheet::read_table $path
} -cleanup {
    removeFile header.md
} -returnCodes error -match glob -result {*2 cells, expected 8}

test garbled-config {a line of a configuration that is not a key and a value fails} -body {
    set path [makeFile "\[\[spec\]\]\nname = \"a\"\nfigure\n" broken.toml]
    sheet::read_config $path
} -cleanup {
    removeFile broken.toml
} -returnCodes error -match glob -result {*broken.toml:3: not a key and a value: figure}

test unmatched-row {a table row that no spec row describes fails} -body {
    datasheet::rows_of [list [dict create Row "Unknown row" Limit "at most 1" Worst 1 Unit mV Where tt Least 1 Greatest 1 Status met]] \
        [list [dict create name a figure column.x about "Known row" max 1]] ""
} -returnCodes error -result {table row 'Unknown row' matches 0 spec rows}

test unknown-status {a status outside met, missed and not measured fails} -body {
    datasheet::status_of "passed somehow"
} -returnCodes error -result {unknown status 'passed somehow'}

test status-words {the netlist label is dropped and stretch kept} -body {
    lmap status {"met on the schematic" "missed on the layout (stretch)" met "not measured"} {
        datasheet::status_of $status
    }
} -result {met {missed (stretch)} met {not measured}}

test unknown-bench {a bench of unknown source fails} -body {
    datasheet::source_of mystery.figure
} -returnCodes error -result {no source is known for bench mystery}

test thousands {the area is grouped by thousands} -body {
    lmap number {56461 999 1000 1234567} { datasheet::group_thousands $number }
} -result {56,461 999 1,000 1,234,567}

cleanupTests
