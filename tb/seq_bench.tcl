#!/usr/bin/env tclsh
# Sequencer bench run

namespace eval seq_bench {}

# Read the bench log and return its failure count. The count must be given
# exactly once and must match the failure lines, so a truncated or garbled
# log can never read as a pass.
proc seq_bench::failures {log} {
    set counts [regexp -all -inline -line {^failures = (\S*)\s*$} $log]
    if {[llength $counts] == 0} {
        error "bench printed no failure count"
    }
    if {[llength $counts] != 2} {
        error "bench printed [expr {[llength $counts] / 2}] failure counts"
    }
    set count [lindex $counts 1]
    if {![string is digit -strict $count]} {
        error "bench printed a failure count that is not a number: $count"
    }
    set lines [llength [regexp -all -inline -line {^FAIL } $log]]
    if {$lines != $count} {
        error "bench counted $count failures but printed $lines"
    }
    return [scan $count %d]
}

# Return the iverilog arguments that read the kit's cell models as
# libraries, or stop if the kit is missing
proc seq_bench::cell_library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set folder [file join $::env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd verilog]
    set arguments [list -DFUNCTIONAL -DUNIT_DELAY=]
    foreach name {primitives.v sky130_fd_sc_hd.v} {
        set path [file join $folder $name]
        if {![file readable $path]} {
            error "cell model $path is missing"
        }
        lappend arguments -l $path
    }
    return $arguments
}

# Run a tool and return its output, or stop the script if it fails
proc seq_bench::run {what args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        puts $output
        puts stderr "seq_bench: $what failed"
        exit 1
    }
    return $output
}

proc seq_bench::main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set build [file join build seq_bench]
    file mkdir $build
    set image [file join $build sawcol_seq_tb.vvp]
    file delete $image

    # Compile the sequencer with its testbench
    if {[catch {cell_library} cells]} {
        puts stderr "seq_bench: $cells"
        exit 1
    }
    puts "seq_bench: compiling rtl/sawcol_seq.sv with tb/sawcol_seq_tb.sv"
    set output [run "compiling" iverilog -g2012 -Wall -s sawcol_seq_tb -o $image \
        rtl/sawcol_seq.sv tb/sawcol_seq_tb.sv {*}$cells]
    if {$output ne ""} {
        puts $output
    }

    # Run it and echo everything but the count
    puts "seq_bench: running $image"
    set log [run "running the bench" vvp -n $image]
    foreach line [split $log \n] {
        if {![regexp {^failures = } $line]} {
            puts $line
        }
    }

    # Report the count once
    if {[catch {failures $log} count]} {
        puts stderr "seq_bench: $count"
        exit 1
    }
    puts "failures = $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    seq_bench::main
}
