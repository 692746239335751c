# Noise terms plot

source [file join [file dirname [file normalize [info script]]] sheet_data.tcl]

namespace eval plot_noise {
    variable terms {y_output az_held column_samples}
}

# The three terms of one noise run and its total, in uV
proc plot_noise::figures {folder} {
    variable terms
    set records [measure::read_records [file join $folder noise.dat]]
    set values {}
    foreach term $terms {
        set rows [measure::records_of $records noise.$term]
        if {[llength $rows] != 1} {
            error "$folder gives the term $term [llength $rows] times"
        }
        lappend values [lindex $rows 0 0]
    }

    set log [measure::read_file [file join $folder command.log]]
    set totals [regexp -all -inline -line {^vn_in_uv = (\S+)\s*$} $log]
    if {[llength $totals] != 2 || ![string is double -strict [lindex $totals 1]]} {
        error "$folder/command.log gives no single total vn_in_uv"
    }
    lappend values [lindex $totals 1]
    return $values
}

# Label of a run folder such as tt_27C_1v80_fast_1_temp_85
proc plot_noise::label {folder} {
    if {![regexp {^(\w+?)_fast_([01])_temp_(-?\d+)$} [file tail $folder] -> corner fast temp]} {
        error "run folder [file tail $folder] names no corner, mode and temperature"
    }
    return "$corner [expr {$fast ? "fast" : "slow"}] ${temp}C"
}

# Limits of the noise rows in uV, the binding row first
proc plot_noise::limits {config} {
    set limits {}
    foreach row [sheet::spec_rows [sheet::read_config $config]] {
        if {[dict get $row figure] ne "noise.vn_in_uv"} continue
        if {![dict exists $row max]} {
            error "noise row [dict get $row name] has no upper limit"
        }
        lappend limits [list [dict get $row name] [dict get $row max]]
    }
    if {[llength $limits] == 0} {
        error "$config has no noise row"
    }
    return $limits
}

proc plot_noise::main {spec output work config} {
    file mkdir $work
    set data [file join $work noise.dat]
    set channel [open $data w]
    foreach folder [sheet::run_folders $spec noise] {
        set values [figures $folder]
        puts "plot_noise: [file tail $folder] [join $values { }]"
        puts $channel [format {"%s" %.1f %.1f %.1f %.1f} [label $folder] {*}$values]
    }
    close $channel

    set arrows ""
    foreach limit [limits $config] {
        lassign $limit name value
        append arrows [format "set arrow from graph 0, first %s to graph 1, first %s nohead dt 2 lc rgb \"#b03020\"\n" $value $value]
        append arrows [format "set label \"%s\\n%g uV\" at graph 1.01, first %s left tc rgb \"#b03020\"\n" $name $value $value]
    }

    set script [file join $work noise.gp]
    measure::write_file $script [string map [list @OUTPUT@ [file normalize $output] @DATA@ $data @ARROWS@ $arrows] {
set terminal pngcairo noenhanced size 640,380 font "sans,8"
set output "@OUTPUT@"
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set grid ytics
set key top right horizontal
set yrange [0:900]
set ylabel "input-referred noise at 85 C (uV rms)"
set xtics rotate by -25 left
set bmargin 6
set rmargin 13
@ARROWS@
plot "@DATA@" using 2:xtic(1) title "y_output", "" using 3 title "az_held", \
     "" using 4 title "column_samples", "" using 5 title "total"
}]
    puts "plot_noise: drawing $output"
    sheet::gnuplot $script $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/scripts/plot_noise.tcl SPEC_FOLDER OUTPUT.png"
        exit 2
    }
    lassign $argv spec output
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    if {[catch {plot_noise::main $spec $output build/datasheet [file join $root signoff sawcol.limits.toml]} message]} {
        puts stderr "plot_noise: $message"
        exit 1
    }
}
