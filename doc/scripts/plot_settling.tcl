# Fast-mode settling plot

source [file join [file dirname [file normalize [info script]]] sheet_data.tcl]

namespace eval plot_settling {
    # Y counts as high above this level, as in the benches
    variable threshold 0.8
}

# Index of the first and last sample of every whole Y window in rows of
# time, output, column and Y
proc plot_settling::y_windows {rows} {
    variable threshold
    set windows {}
    set start -1
    set previous 1
    set index 0
    foreach row $rows {
        set high [expr {[lindex $row 3] > $threshold}]
        if {$high && !$previous} {
            set start $index
        } elseif {!$high && $previous && $start >= 0} {
            lappend windows [list $start [expr {$index - 1}]]
            set start -1
        }
        set previous $high
        incr index
    }
    if {[llength $windows] == 0} {
        error "the waveform holds no whole Y phase"
    }
    return $windows
}

# The Y window whose output at its end lies nearest the aim, in volts
proc plot_settling::nearest_window {rows windows aim} {
    set best {}
    foreach window $windows {
        set distance [expr {abs(abs([lindex $rows [lindex $window 1] 1]) - $aim)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $window]
        }
    }
    return [lindex $best 1]
}

# Time from the start of Y in us, output in mV and its distance from the
# output at the end of Y in mV
proc plot_settling::trace {rows window} {
    lassign $window first last
    set start [lindex $rows $first 0]
    set final [lindex $rows $last 1]
    return [lmap row [lrange $rows $first $last] {
        list [expr {([lindex $row 0] - $start) * 1e6}] [expr {[lindex $row 1] * 1e3}] \
            [expr {abs([lindex $row 1] - $final) * 1e3}]
    }]
}

proc plot_settling::main {spec output work} {
    file mkdir $work
    set plots {}
    set index 0
    foreach folder [sheet::run_folders $spec column] {
        set corner [file tail $folder]
        set rows [sheet::read_columns [file join $folder wave.dat] {time vout v(col) v(y)}]
        set window [nearest_window $rows [y_windows $rows] 0.35]
        set trace [trace $rows $window]
        set final [lindex $trace end 1]
        puts [format "plot_settling: %s, Y of %.2f us ending at %.1f mV" $corner [lindex $trace end 0] $final]

        set data [file join $work settle_$corner.dat]
        set channel [open $data w]
        foreach point $trace {
            puts $channel [format "%.5f %.4f %.6g" {*}$point]
        }
        close $channel
        lappend plots [list $data [format "%s, %.0f mV" $corner $final] [incr index]]
    }

    set output_plots [join [lmap plot $plots {
        lassign $plot data title style
        format {"%s" using 1:2 with lines lt %d lw 1.5 title "%s"} $data $style $title
    }] ", "]
    set distance_plots [join [lmap plot $plots {
        lassign $plot data title style
        format {"%s" using 1:($3 > 0 ? $3 : 1/0) with lines lt %d lw 1.5 notitle} $data $style
    }] ", "]

    set script [file join $work settle.gp]
    measure::write_file $script [string map [list @OUTPUT@ [file normalize $output] @OUTPUTS@ $output_plots @DISTANCES@ $distance_plots] {
set terminal pngcairo noenhanced size 640,460 font "sans,8"
set output "@OUTPUT@"
set multiplot layout 2,1
set grid
set lmargin 11
set key bottom right
set xrange [0:5]
unset xlabel
set ylabel "outp - outn (mV)"
plot @OUTPUTS@
set logscale y
set format y "%g"
set yrange [0.001:1000]
set ylabel "from the end of Y (mV)"
set xlabel "time from the rise of Y (us)"
plot @DISTANCES@
unset multiplot
}]
    puts "plot_settling: drawing $output"
    sheet::gnuplot $script $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/scripts/plot_settling.tcl SPEC_FOLDER OUTPUT.png"
        exit 2
    }
    lassign $argv spec output
    if {[catch {plot_settling::main $spec $output build/datasheet} message]} {
        puts stderr "plot_settling: $message"
        exit 1
    }
}
