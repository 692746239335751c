# Slow-mode transfer and INL plot

source [file join [file dirname [file normalize [info script]]] sheet_data.tcl]

namespace eval plot_inl {}

# Points of one inl run, sorted by swing, in volts
proc plot_inl::points {folder} {
    set records [measure::read_records [file join $folder inl.dat]]
    set points [measure::records_of $records point 2]
    if {[llength $points] < 3} {
        error "$folder holds [llength $points] points, too few for a line"
    }
    return [lsort -real -index 0 $points]
}

# Swing and deviation from the end-point line, both in mV
proc plot_inl::deviations {points} {
    return [lmap point [measure::endpoint_deviations $points] {
        lassign $point x deviation
        list [expr {$x * 1e3}] [expr {$deviation * 1e3}]
    }]
}

proc plot_inl::main {spec output work} {
    file mkdir $work
    set plots {}
    set index 0
    foreach folder [sheet::run_folders $spec inl] {
        set corner [file tail $folder]
        set points [points $folder]
        puts "plot_inl: $corner, [llength $points] points"

        # Write swing, output and deviation, all in mV
        set data [file join $work inl_$corner.dat]
        set channel [open $data w]
        foreach point $points deviation [deviations $points] {
            puts $channel [format "%.4f %.4f %.5f" {*}[lmap value $point { expr {$value * 1e3} }] [lindex $deviation 1]]
        }
        close $channel
        lappend plots [list $data $corner [incr index]]
    }

    set transfer [join [lmap plot $plots {
        lassign $plot data corner style
        format {"%s" using 1:2 with linespoints lt %d pt 7 ps 0.6 title "%s"} $data $style $corner
    }] ", "]
    set error [join [lmap plot $plots {
        lassign $plot data corner style
        format {"%s" using 1:3 with linespoints lt %d pt 7 ps 0.6 notitle} $data $style $corner
    }] ", "]

    set script [file join $work inl.gp]
    measure::write_file $script [string map [list @OUTPUT@ [file normalize $output] @TRANSFER@ $transfer @ERROR@ $error] {
set terminal pngcairo noenhanced size 640,460 font "sans,8"
set output "@OUTPUT@"
set multiplot layout 2,1
set grid
set lmargin 11
set key top left
set xrange [-10:390]
unset xlabel
set ylabel "outp - outn (mV)"
plot @TRANSFER@
set ylabel "from end-point line (mV)"
set xlabel "swing on the column (mV)"
plot @ERROR@
unset multiplot
}]
    puts "plot_inl: drawing $output"
    sheet::gnuplot $script $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/scripts/plot_inl.tcl SPEC_FOLDER OUTPUT.png"
        exit 2
    }
    lassign $argv spec output
    if {[catch {plot_inl::main $spec $output build/datasheet} message]} {
        puts stderr "plot_inl: $message"
        exit 1
    }
}
