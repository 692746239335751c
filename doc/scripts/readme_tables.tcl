# README tables from a sign-off run

source [file join [file dirname [file normalize [info script]]] .. .. benches measure.tcl]

proc replace_block {text name body} {
    return [measure::replace_block $text $name $body README.md]
}

proc results_body {run table} {
    set rows [lmap line [split [string trim $table] \n] {
        if {![string match |* $line]} continue
        set line
    }]
    if {[llength $rows] < 3} {
        error "the sign-off table has no rows"
    }
    return "Figures from $run. The sign-off command wrote this table, and doc/scripts/readme_tables.tcl copied it here.\n\n[join $rows \n]"
}

proc benches_body {run times} {
    set lines [list "| Bench | Runs | Wall time of its runs (s) |" "|---|---|---|"]
    foreach line [split [string trim $times] \n] {
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 1]]
                || ![string is integer -strict [lindex $line 2]]} {
            error "bad bench time line '$line'"
        }
        lappend lines [format "| %s | %d | %d |" {*}$line]
    }
    if {[llength $lines] == 2} {
        error "no bench times"
    }
    return "Runs of each bench in $run, at every corner, sample and setting, with the wall time between each run's deck and the end of its log. The runs shared the machine's cores, so a time is longer than the same run alone.\n\n[join $lines \n]"
}

# Run only when called as a script, so the tests can source the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh doc/scripts/readme_tables.tcl results|benches RUN_NAME FILE"
        exit 2
    }
    lassign $argv kind run source
    if {[catch {
        set readme [measure::read_file README.md]
        switch -- $kind {
            results { set body [results_body $run [measure::read_file $source]] }
            benches { set body [benches_body $run [measure::read_file $source]] }
            default { error "unknown table '$kind'" }
        }
        measure::write_file README.md [replace_block $readme $kind $body]
    } message]} {
        puts stderr "readme_tables: $message"
        exit 1
    }
    puts "readme_tables: $kind table written from $source"
}
