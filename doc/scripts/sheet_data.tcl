# Datasheet inputs from a sign-off run

package require csv
source [file join [file dirname [file normalize [info script]]] .. .. benches measure.tcl]

namespace eval sheet {}

# Read the [[spec]] and [[corner]] blocks of a sign-off configuration. Only
# the keys that the datasheet uses are kept, but every line inside a block
# must be a key and a value, so a garbled file is an error.
proc sheet::read_config {path} {
    set text [measure::read_file $path]
    set blocks {}
    set kind ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> section]} {
            if {$kind ne ""} { lappend blocks $kind $block }
            set kind $section
            set block {}
            continue
        }
        if {[regexp {^\[[\w.]+\]$} $line]} {
            if {$kind ne ""} { lappend blocks $kind $block }
            set kind ""
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: not a key and a value: $line"
        }
        if {$kind eq ""} continue
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        }
        dict set block $key $value
    }
    if {$kind ne ""} { lappend blocks $kind $block }
    return $blocks
}

# Spec rows of a configuration, in order, each a dict with name and figure
proc sheet::spec_rows {blocks} {
    set rows {}
    foreach {kind block} $blocks {
        if {$kind ne "spec"} continue
        foreach key {name figure about} {
            if {![dict exists $block $key]} {
                error "a spec row has no $key"
            }
        }
        lappend rows $block
    }
    return $rows
}

proc sheet::corners {blocks} {
    set corners {}
    foreach {kind block} $blocks {
        if {$kind ne "corner"} continue
        foreach key {name process vdd temp} {
            if {![dict exists $block $key]} {
                error "a corner has no $key"
            }
        }
        dict set corners [dict get $block name] $block
    }
    return $corners
}

# Rows of the sign-off command's spec/table.md, each a dict by column.
# A pipe inside a cell is written \| and stays so.
proc sheet::read_table {path} {
    set header {Row Limit Worst Unit Where Least Greatest Status}
    set text [measure::read_file $path]
    set rows {}
    set seen_header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string match |*| $line]} {
            error "$path:$number: not a table line: $line"
        }
        set cells [lmap cell [split [string map {\\| \x01} [string range $line 1 end-1]] |] {
            string trim [string map {\x01 \\|} $cell]
        }]
        if {[llength $cells] != [llength $header]} {
            error "$path:$number: [llength $cells] cells, expected [llength $header]"
        }
        if {!$seen_header} {
            if {$cells ne $header} {
                error "$path:$number: unexpected header: $line"
            }
            set seen_header 1
            continue
        }
        if {[regexp {^-+$} [lindex $cells 0]]} continue
        set row {}
        foreach key $header cell $cells {
            dict set row $key $cell
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# Figures of spec/values.csv, each a dict with row, where, value, unit
proc sheet::read_values {path} {
    set text [measure::read_file $path]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header: [lindex $lines 0]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path:$number: '$value' is not a number"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    if {[llength $values] == 0} {
        error "$path holds no figures"
    }
    return $values
}

# Values of one row, as pairs of where and value
proc sheet::values_of {values row} {
    set pairs {}
    foreach figure $values {
        if {[dict get $figure row] eq $row} {
            lappend pairs [list [dict get $figure where] [dict get $figure value]]
        }
    }
    if {[llength $pairs] == 0} {
        error "no figure of row $row"
    }
    return $pairs
}

# Columns of an ngspice wrdata file with its vector names, as a list of rows
proc sheet::read_columns {path names} {
    set text [measure::read_file $path]
    set lines [split [string trim $text] \n]
    set found [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$found ne $names} {
        error "$path: columns are '$found', expected '$names'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path:$number: [llength $words] values, expected [llength $names]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$path:$number: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "$path holds no waveform"
    }
    return $rows
}

# Run folders of one bench, sorted, or an error when there is none
proc sheet::run_folders {spec bench} {
    set folders [lsort [glob -nocomplain -types d -directory [file join $spec $bench] *]]
    if {[llength $folders] == 0} {
        error "no run of bench $bench under $spec"
    }
    return $folders
}

# Draw a gnuplot script, which must leave a PNG
proc sheet::gnuplot {script output} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (make deps)"
    }
    file delete -force $output
    exec gnuplot $script 2>@1
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
}
