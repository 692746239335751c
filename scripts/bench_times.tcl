# CPU time of each bench at the typical corner

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/bench_times.tcl OUTPUT.tsv BENCH ..."
    exit 2
}
set output [lindex $argv 0]
set lines {}
foreach bench [lrange $argv 1 end] {
    puts "bench_times: $bench"
    set times [file join [file dirname $output] $bench.time]
    # signoff sim exits non-zero when a row misses as well as when the bench
    # fails, so the exit status is kept and printed in the table beside the
    # time; the sign-off run, not this script, judges the rows.
    set status 0
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times signoff sim signoff/sawcol.toml $bench --corner tt_27C_1v80 >@ stdout 2>@ stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            puts stderr "bench_times: $bench could not run: $message"
            exit 1
        }
        set status [lindex $code 2]
        puts "bench_times: $bench exited with status $status"
    }
    set fields [split [string trim [lindex [split [string trim [measure::read_file $times]] \n] end]]]
    if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]} {
        puts stderr "bench_times: unreadable time for $bench: $fields"
        exit 1
    }
    lassign $fields user system
    lappend lines "$bench [format %.1f [expr {$user + $system}]] $status"
}
measure::write_file $output "[join $lines \n]\n"
puts "bench_times: written $output"
