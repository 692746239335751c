# CPU time of each bench at the typical corner

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/bench_times.tcl OUTPUT.tsv BENCH ..."
    exit 2
}
set output [lindex $argv 0]
set lines {}
foreach bench [lrange $argv 1 end] {
    puts "bench_times: $bench"
    set times [file join [file dirname $output] $bench.time]
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times signoff sim signoff/sawcol.toml $bench --corner tt_27C_1v80 >@ stdout 2>@ stderr} message]} {
        puts stderr "bench_times: $bench failed: $message"
        exit 1
    }
    set channel [open $times r]
    lassign [split [string trim [read $channel]]] user system
    close $channel
    lappend lines "$bench [format %.1f [expr {$user + $system}]]"
}
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "bench_times: written $output"
