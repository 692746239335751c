#!/usr/bin/env tclsh
# Sequencer reset test run

source [file join [file dirname [file normalize [info script]]] seq_bench.tcl]

namespace eval seq_reset {}

# Read one count from the test log. It must be printed exactly once as a
# plain number and, where a marker is given, match the lines that begin
# with that marker.
proc seq_reset::count {log name {marker ""}} {
    set counts [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $log]
    if {[llength $counts] == 0} {
        error "test printed no $name"
    }
    if {[llength $counts] != 2} {
        error "test printed $name [expr {[llength $counts] / 2}] times"
    }
    set count [lindex $counts 1]
    if {![string is digit -strict $count]} {
        error "test printed $name that is not a number: $count"
    }
    set count [scan $count %d]
    if {$marker ne ""} {
        set lines [llength [regexp -all -inline -line "^$marker " $log]]
        if {$lines != $count} {
            error "test counted $count $name but printed $lines $marker lines"
        }
    }
    return $count
}

# Read the figures of a test log. A test that could not run as planned
# (a phase that never came, a deposit that did not take) fails here.
proc seq_reset::figures {log} {
    set errors [count $log errors ERROR]
    if {$errors > 0} {
        error "test reported $errors errors"
    }
    if {[count $log scenarios] == 0} {
        error "test ran no scenario"
    }
    return [dict create \
        unknown_outputs [count $log unknown_outputs UNKNOWN] \
        level_errors [count $log level_errors LEVEL]]
}

proc seq_reset::main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set build [file join build seq_reset]
    file mkdir $build
    set image [file join $build sawcol_seq_reset_tb.vvp]
    file delete $image

    # Compile the sequencer with its reset testbench
    if {[catch {seq_bench::cell_library} cells]} {
        puts stderr "seq_reset: $cells"
        exit 1
    }
    puts "seq_reset: compiling rtl/sawcol_seq.sv with tb/sawcol_seq_reset_tb.sv"
    set output [seq_bench::run "compiling" iverilog -g2012 -Wall -s sawcol_seq_reset_tb \
        -o $image rtl/sawcol_seq.sv tb/sawcol_seq_reset_tb.sv {*}$cells]
    if {$output ne ""} {
        puts $output
    }

    # Run it and echo everything but the counts
    puts "seq_reset: running $image"
    set log [seq_bench::run "running the test" vvp -n $image]
    foreach line [split $log \n] {
        if {![regexp {^(unknown_outputs|level_errors) = } $line]} {
            puts $line
        }
    }

    # Report the figures once
    if {[catch {figures $log} figures]} {
        puts stderr "seq_reset: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    seq_reset::main
}
