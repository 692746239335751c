# Column waveform plot

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/scripts/plot_column.tcl RUN_FOLDER OUTPUT.png"
    exit 2
}
lassign $argv folder output
set data [file join $folder wave.dat]
if {![file readable $data]} {
    puts stderr "plot_column: $data is missing"
    exit 1
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_column: gnuplot is not installed (make deps)"
    exit 1
}

# Write the gnuplot script beside the data
set script [file join $folder wave.gp]
set channel [open $script w]
puts $channel [string map [list @DATA@ $data @OUTPUT@ [file normalize $output]] {
set terminal pngcairo size 900,560 font "sans,10"
set output "@OUTPUT@"
set multiplot layout 2,1
set grid
set lmargin 10
set ylabel "column (V)"
unset xlabel
set format x ""
plot "@DATA@" every ::1 using ($1*1e6):3 with lines lw 1.5 lc rgb "#1f4e9e" title "col", \
     "@DATA@" every ::1 using ($1*1e6):($4>0.9?0.05:1/0) with lines lw 3 lc rgb "#999999" title "Y"
set ylabel "outp - outn (mV)"
set xlabel "time (us)"
set format x "%g"
plot "@DATA@" every ::1 using ($1*1e6):($2*1e3) with lines lw 1.5 lc rgb "#b03020" title "differential output"
unset multiplot
}]
close $channel

puts "plot_column: drawing $output"
exec gnuplot $script
puts "plot_column: done"
