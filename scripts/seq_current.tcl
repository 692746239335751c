#!/usr/bin/env tclsh
# Sequencer supply current from the routed netlist

source [file join [file dirname [file normalize [info script]]] seq_spice.tcl]

namespace eval seq_current {
    variable period 250e-9
    variable release 10.06e-6
    variable ticks 80
    variable slow_clocks 20
    variable outputs {rs tg r s y az c1 c2 spd smp}
}

# Start of the first row after reset: the third rising clock edge after the
# release, one for each of the two wait states and one that loads tick 0
proc seq_current::row_start {} {
    variable period
    variable release
    set edge [expr {ceil(($release - $period / 2) / $period) * $period + $period / 2}]
    return [expr {$edge + 2 * $period}]
}

proc seq_current::tick {mode} {
    variable period
    variable slow_clocks
    return [expr {$mode eq "fast" ? $period : $period * $slow_clocks}]
}

# Ticks that a run takes: a whole row, or the first four ticks of a slow
# row (slow_start), which cost a tenth of a whole slow row
proc seq_current::run_ticks {mode} {
    variable ticks
    return [expr {$mode eq "slow_start" ? 4 : $ticks}]
}

# Write the deck of one mode. The pins are driven and the outputs loaded
# by kit cells on a supply of their own, so vdd carries the sequencer alone.
proc seq_current::deck {mode pdk_root netlist} {
    variable period
    variable release
    variable ticks
    variable outputs
    set start [row_start]
    set tick [tick $mode]
    set stop [expr {$start + [run_ticks $mode] * $tick}]
    set fast [expr {$mode eq "fast" ? 1.8 : 0}]
    set lines [list "* Sequencer supply current in $mode mode" \
        ".lib $pdk_root/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include $netlist" \
        ".temp 27" \
        "" \
        "* Supplies of the sequencer and of the drivers and loads" \
        "vdd vdd 0 1.8" \
        "vpins vpins 0 1.8" \
        "" \
        "* Clock and pins through kit buffers" \
        [format "vclk clk_in 0 pulse(0 1.8 %g 1n 1n %g %g)" [expr {$period / 2}] \
            [expr {$period / 2 - 1e-9}] $period] \
        [format "vrst rst_in 0 pwl(0 0 %g 0 %g 1.8)" $release [expr {$release + 1e-9}]] \
        "vfast fast_in 0 $fast" \
        "xdclk clk_in 0 0 vpins vpins clk sky130_fd_sc_hd__buf_2" \
        "xdrst rst_in 0 0 vpins vpins rst_n sky130_fd_sc_hd__buf_2" \
        "xdfast fast_in 0 0 vpins vpins fast sky130_fd_sc_hd__buf_2" \
        "" \
        "xseq clk rst_n fast [join $outputs] vdd 0 sawcol_seq" \
        "" \
        "* One phase buffer's input on each output"]
    foreach output $outputs {
        lappend lines "xload_$output $output 0 0 vpins vpins load_$output sky130_fd_sc_hd__buf_1"
    }
    lappend lines "" ".control" "set num_threads=1" \
        "save i(vdd) v(rs) v(y) v(spd)" \
        [format "tran 1n %g" $stop] \
        [format "meas tran i_mean avg i(vdd) from=%g to=%g" $start $stop] \
        [format "meas tran t_rs_first when v(rs)=0.9 rise=1 from=%g to=%g" $start $stop] \
        [format "meas tran t_rs_last when v(rs)=0.9 rise=last from=%g to=%g" $start $stop] \
        [format "meas tran t_y_first when v(y)=0.9 rise=1 from=%g to=%g" $start $stop] \
        [format "meas tran t_y_last when v(y)=0.9 rise=last from=%g to=%g" $start $stop] \
        [format "meas tran spd_v find v(spd) at=%g" [expr {($start + $stop) / 2}]] \
        "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Read one measure that ngspice printed exactly once
proc seq_current::measure {log name} {
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $log]
    if {[llength $found] == 0} {
        error "no $name in the log"
    }
    if {[llength $found] != 2} {
        error "$name given [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# Check that the row ran as sequenced and return the mean supply current
# in uA. RS rises once, at tick 1, and Y once, at tick 46, each within
# 20 ns of its clock edge, and spd holds the mode.
proc seq_current::mean_current {log mode} {
    set start [row_start]
    set tick [tick $mode]
    set current [measure $log i_mean]
    set checks [expr {[run_ticks $mode] > 46 ? {rs 1 y 46} : {rs 1}}]
    foreach {name first_tick} $checks {
        set first [measure $log t_${name}_first]
        set last [measure $log t_${name}_last]
        if {$first != $last} {
            error "$name rises more than once in the row"
        }
        set expected [expr {$start + $first_tick * $tick}]
        if {abs($first - $expected) > 20e-9} {
            error [format "%s rises at %.4f us, expected %.4f us" $name \
                [expr {$first * 1e6}] [expr {$expected * 1e6}]]
        }
    }
    set speed [measure $log spd_v]
    if {($mode eq "fast") != ($speed > 0.9)} {
        error "spd is at $speed V in $mode mode"
    }
    return [expr {-$current * 1e6}]
}

proc seq_current::fail {message} {
    puts stderr "seq_current: $message"
    exit 1
}

proc seq_current::main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set pdk_root $::env(PDK_ROOT)
    lassign $arguments step folder work
    if {$folder eq ""} {
        fail "usage: seq_current.tcl netlist|fast|slow|slow_start FOLDER ?FLOW_WORK_HOME?"
    }
    file mkdir $folder
    set netlist [file normalize [file join $folder sawcol_seq.spice]]

    # Convert the routed netlist with its wire capacitance
    if {$step eq "netlist"} {
        set results [file join $work results sky130hd sawcol_seq base]
        set library [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
        if {[catch {seq_spice::convert [file join $results 6_final.v] \
                [file join $results 6_final.spef] $library $netlist} count]} {
            fail $count
        }
        puts "seq_current: $count cells from [file join $results 6_final.v] in $netlist"
        return
    }
    if {$step ni {fast slow slow_start}} {
        fail "unknown step $step"
    }
    if {![file readable $netlist]} {
        fail "$netlist is missing"
    }

    # Simulate one row of the mode after reset
    set deck [file join $folder $step.sp]
    set log [file join $folder $step.log]
    set channel [open $deck w]
    puts -nonewline $channel [deck $step $pdk_root $netlist]
    close $channel
    puts "seq_current: simulating a $step row in $deck"
    if {[catch {exec /usr/bin/time -f "cpu_seconds = %U" ngspice -b $deck > $log 2> $log.err} message]} {
        fail "ngspice failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {mean_current $text $step} current]} {
        fail "$log: $current"
    }
    regexp -line {cpu_seconds = (\S+)} [exec cat $log.err] -> cpu
    puts "seq_current: $step row took $cpu s of CPU"
    puts [format "%s_ua = %.4g" $step $current]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    seq_current::main $argv
}
