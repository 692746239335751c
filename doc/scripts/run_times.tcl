# Wall time of every bench run in a sign-off run

source [file join [file dirname [file normalize [info script]]] .. .. benches measure.tcl]

namespace eval run_times {}

# Start and end of one run folder, from the files that the run writes first
# and last: its deck or command line, and its log
proc run_times::span {folder} {
    foreach first {run.sp command.log.cmd} last {run.log command.log} {
        set start [file join $folder $first]
        set end [file join $folder $last]
        if {[file exists $start] && [file exists $end]} {
            return [list [file mtime $start] [file mtime $end]]
        }
    }
    error "no deck and log in $folder"
}

# One line a bench: its name, how many runs it made and their summed wall time
proc run_times::bench_lines {spec} {
    set lines {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set runs 0
        set seconds 0
        foreach folder [glob -nocomplain -types d -directory $bench *] {
            lassign [span $folder] start end
            if {$end < $start} {
                error "log older than its deck in $folder"
            }
            incr runs
            incr seconds [expr {$end - $start}]
        }
        if {$runs == 0} {
            error "bench [file tail $bench] has no runs"
        }
        lappend lines "[file tail $bench] $runs $seconds"
    }
    if {[llength $lines] == 0} {
        error "no bench folders in $spec"
    }
    return $lines
}

# Run only when called as a script, so the tests can source the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/scripts/run_times.tcl SPEC_FOLDER OUTPUT.tsv"
        exit 2
    }
    lassign $argv spec output
    if {[catch {measure::write_file $output "[join [run_times::bench_lines $spec] \n]\n"} message]} {
        puts stderr "run_times: $message"
        exit 1
    }
    puts "run_times: written $output"
}
