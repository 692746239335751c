# Datasheet tables from a sign-off run

source [file join [file dirname [file normalize [info script]]] sheet_data.tcl]

namespace eval datasheet {
    # Where each bench's figures come from
    variable sources {
        column extracted settle extracted inl extracted offset extracted
        idd extracted startup extracted modes extracted overexposure extracted
        noise extracted loop extracted coupling extracted
        ota_op schematic ota_ac schematic class_ab schematic ota_transfer schematic
        switch schematic
        model model
        seq_bench rtl seq_reset rtl
        seq_flow flow
    }
    variable source_words {
        extracted "extracted core"
        schematic "schematic"
        model "model against the extracted column"
        rtl "RTL in Icarus"
        flow "routed netlist"
    }
}

proc datasheet::replace_block {text name body} {
    return [measure::replace_block $text $name $body "the datasheet"]
}

proc datasheet::source_of {figure} {
    variable sources
    variable source_words
    set bench [lindex [split $figure .] 0]
    if {![dict exists $sources $bench]} {
        error "no source is known for bench $bench"
    }
    return [dict get $source_words [dict get $sources $bench]]
}

# Status in plain words, without the sign-off command's netlist label
proc datasheet::status_of {status} {
    if {$status eq "not measured"} {
        return $status
    }
    if {![regexp {^(met|missed)(?: on the [a-z ]+?)?( \(stretch\))?$} $status -> verdict stretch]} {
        error "unknown status '$status'"
    }
    return "$verdict$stretch"
}

# One configuration's table rows, matched to their spec rows by text
proc datasheet::rows_of {table specs prefix} {
    set lines {}
    set listed {}
    foreach row $table {
        set about [string map {\\| |} [dict get $row Row]]
        set matches [lsearch -all -inline -exact -index 1 [lmap spec $specs {
            list $spec [dict get $spec about]
        }] $about]
        if {[llength $matches] != 1} {
            error "table row '$about' matches [llength $matches] spec rows"
        }
        set spec [lindex $matches 0 0]

        set worst [dict get $row Worst]
        set range ""
        set where [string map {"3sigma of" "mean and 3 sigma of"} [dict get $row Where]]
        if {$worst eq ""} {
            set worst "not measured"
        } elseif {[dict get $row Least] ne [dict get $row Greatest]} {
            set range "[dict get $row Least] to [dict get $row Greatest]"
        }
        lappend lines [format "| %s%s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            $prefix [dict get $spec name] [dict get $row Row] [dict get $row Limit] $worst $range \
            [dict get $row Unit] $where [source_of [dict get $spec figure]] \
            [status_of [dict get $row Status]]]
        lappend listed [dict get $spec name]
    }

    # List rows newer than the run, with no figure
    foreach spec $specs {
        if {[dict get $spec name] in $listed} continue
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        lappend lines [format "| %s%s | %s | %s | not measured |  | %s |  | %s | not measured |" \
            $prefix [dict get $spec name] [string map {| \\|} [dict get $spec about]] [limit_words $spec] \
            $unit [source_of [dict get $spec figure]]]
    }
    return $lines
}

proc datasheet::limit_words {spec} {
    set words {}
    foreach {key word} {min "at least" max "at most"} {
        if {![dict exists $spec $key]} continue
        set value [dict get $spec $key]
        if {![string is double -strict $value]} {
            error "spec row [dict get $spec name] has a $key that is not a number"
        }
        lappend words "$word [format %g $value]"
    }
    if {[llength $words] == 0} {
        error "spec row [dict get $spec name] has no limit"
    }
    return [join $words ", "]
}

proc datasheet::characteristics_body {run column_table column_specs core_table core_specs} {
    set lines [list \
        "| Row | Characteristic | Limit | Worst | Range | Unit | Where | Source | Status |" \
        "|---|---|---|---|---|---|---|---|---|"]
    lappend lines {*}[rows_of $column_table $column_specs ""]
    lappend lines {*}[rows_of $core_table $core_specs "core: "]
    return "Figures from $run, copied from the sign-off tables by doc/scripts/datasheet_tables.tcl.\n\n[join $lines \n]"
}

# Lowest swing of the INL bench, its dark slow row, at each corner
proc datasheet::dark_body {run values corners} {
    set lines [list \
        "| Corner | Process | Supply (V) | Temperature (C) | Dark slow row (mV) |" \
        "|---|---|---|---|---|"]
    foreach pair [lsort -real -index 1 [lmap pair [sheet::values_of $values inl_swing_low] {
        set corner [lindex $pair 0]
        if {![dict exists $corners $corner]} {
            error "inl_swing_low is given at an unknown corner '$corner'"
        }
        list $corner [dict get $corners $corner temp] [lindex $pair 1]
    }]] {
        lassign $pair corner temp value
        set block [dict get $corners $corner]
        lappend lines [format "| %s | %s | %s | %s | %.2f |" $corner \
            [dict get $block process] [dict get $block vdd] $temp $value]
    }
    return "Lowest swing of the inl bench at each corner, from $run, copied by doc/scripts/datasheet_tables.tcl.\n\n[join $lines \n]"
}

proc datasheet::area_um2 {report} {
    package require json
    set data [json::json2dict [measure::read_file $report]]
    if {![dict exists $data figures sawcol_core.area_um2]} {
        error "$report gives no area of sawcol_core"
    }
    return [dict get $data figures sawcol_core.area_um2]
}

proc datasheet::figures_body {run area values} {
    set lines [list "| Figure | Value | Unit |" "|---|---|---|"]
    lappend lines [format "| Area of the drawn core | %s | um2 |" [group_thousands [expr {round($area)}]]]
    foreach {row words} {
        idd_fast "Column supply current, fast mode, typical corner"
        idd_slow "Column supply current, slow mode, typical corner"
    } {
        set pairs [sheet::values_of $values $row]
        if {[llength $pairs] != 1} {
            error "row $row has [llength $pairs] figures, expected one"
        }
        lappend lines [format "| %s | %.2f | uA |" $words [lindex $pairs 0 1]]
    }
    return "From $run, copied by doc/scripts/datasheet_tables.tcl.\n\n[join $lines \n]"
}

proc datasheet::group_thousands {number} {
    set text [string reverse $number]
    regsub -all {(\d{3})(?=\d)} $text {\1,} text
    return [string reverse $text]
}

proc datasheet::main {run signoff configs path} {
    set column_blocks [concat \
        [sheet::read_config [file join $configs sawcol.limits.toml]] \
        [sheet::read_config [file join $configs sawcol.toml]]]
    set core_blocks [concat \
        [sheet::read_config [file join $configs sawcol_core.limits.toml]] \
        [sheet::read_config [file join $configs sawcol_core.toml]]]

    set column_table [sheet::read_table [file join $signoff sawcol spec table.md]]
    set core_table [sheet::read_table [file join $signoff sawcol_core spec table.md]]
    set values [sheet::read_values [file join $signoff sawcol spec values.csv]]
    set area [area_um2 [file join $signoff sawcol_core report.json]]

    set text [measure::read_file $path]
    set text [replace_block $text characteristics [characteristics_body $run \
        $column_table [sheet::spec_rows $column_blocks] \
        $core_table [sheet::spec_rows $core_blocks]]]
    set text [replace_block $text dark [dark_body $run $values [sheet::corners $column_blocks]]]
    set text [replace_block $text figures [figures_body $run $area $values]]
    measure::write_file $path $text
}

# Run only when called as a script, so the tests can source the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/scripts/datasheet_tables.tcl RUN_NAME SIGNOFF_FOLDER"
        exit 2
    }
    lassign $argv run signoff
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    puts "datasheet_tables: reading $signoff"
    if {[catch {datasheet::main $run $signoff [file join $root signoff] [file join $root doc datasheet.md]} message]} {
        puts stderr "datasheet_tables: $message"
        exit 1
    }
    puts "datasheet_tables: tables written into doc/datasheet.md"
}
