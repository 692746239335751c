#!/usr/bin/env tclsh
# Sequencer supply current from the routed netlist

source [file join [file dirname [file normalize [info script]]] seq_spice.tcl]
source [file join [file dirname [file normalize [info script]]] .. tb seq_bench.tcl]

namespace eval seq_current {
    variable period 250e-9
    variable release 10.06e-6
    variable ticks 80
    variable slow_clocks 20
    variable outputs {rs tg r s y az c1 c2 spd smp}
    # Largest time step. With Gear integration a 5 ns step keeps every
    # flip-flop on the RTL's levels, which each run checks.
    variable max_step 5e-9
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

# Integration options of a deck. A run whose flip-flops or phases leave
# the RTL's is run again tight: a truncation error tolerance of 1 rather
# than ngspice's 7 takes smaller steps across every switching edge.
proc seq_current::options_line {tight} {
    return [expr {$tight ? ".options method=gear trtol=1" : ".options method=gear"}]
}

# Lines that every current deck starts with: the kit, the sequencer on a
# supply of its own, its clock and pins through kit buffers, and a phase
# buffer's input on each output
proc seq_current::deck_frame {title pdk_root netlist tight comment clock reset fast} {
    variable outputs
    set lines [list $title \
        ".lib $pdk_root/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include $netlist" \
        ".temp 27" \
        "* Gear integration: with the default trapezoidal rule a step taken" \
        "* across a clock edge flipped a flip-flop's latches before the clock" \
        "* reached it, so the prescaler skipped counts" \
        [options_line $tight] \
        "" \
        "* Supplies of the sequencer and of the drivers and loads" \
        "vdd vdd 0 1.8" \
        "vpins vpins 0 1.8" \
        "" \
        $comment $clock $reset \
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
    return $lines
}

# Write the deck of one mode. The pins are driven and the outputs loaded
# by kit cells on a supply of their own, so vdd carries the sequencer alone.
proc seq_current::deck {mode pdk_root netlist {tight 0}} {
    variable max_step
    variable period
    variable release
    variable ticks
    variable outputs
    set start [row_start]
    set tick [tick $mode]
    set stop [expr {$start + [run_ticks $mode] * $tick}]
    set fast [expr {$mode eq "fast" ? 1.8 : 0}]
    set lines [deck_frame "* Sequencer supply current in $mode mode" $pdk_root $netlist $tight \
        "* Clock and pins through kit buffers" \
        [format "vclk clk_in 0 pulse(0 1.8 %g 1n 1n %g %g)" [expr {$period / 2}] \
            [expr {$period / 2 - 1e-9}] $period] \
        [format "vrst rst_in 0 pwl(0 0 %g 0 %g 1.8)" $release [expr {$release + 1e-9}]] $fast]
    lappend lines "" ".control" "set num_threads=1" \
        "save i(vdd) v(rs) v(y) v(spd)" \
        [format "tran 1n %g 0 %g" $stop $max_step] \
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

# A whole slow row costs about 5.5 CPU hours at the 1 ns step in one run,
# so the slow mode is simulated as segments of the row that run side by
# side. Each segment starts one clock before its window, in the low half of
# the clock, from the register levels that the RTL has at that time: every
# flip-flop's output and the storage nodes of its slave latch are set as
# initial conditions of the operating point, and the rest of the netlist,
# the clock gates' latches included, settles from them. The windows tile
# the row, so the row's mean current is their time-weighted mean. At the
# end of its window each segment compares every flip-flop's output with the
# RTL, so a segment that ran wrong gives no current.
namespace eval seq_current {
    variable segment_clocks 100
    # Storage nodes of the slave latch in the kit's cell netlists, each
    # with the level that it has when Q is high
    variable storage {
        sky130_fd_sc_hd__edfxtp_1 {a_1591_413# 0 a_791_264# 1}
        sky130_fd_sc_hd__dfxtp_1 {a_891_413# 1 a_1059_315# 0}
    }
    # Time from a clock's low-half sampling point to the next rising edge
    variable lead 65e-9
}

# Read the register levels that sawcol_seq_state_tb prints, one dict a
# clock with the time in seconds under "time"
proc seq_current::read_levels {text} {
    set result {}
    foreach line [split $text \n] {
        if {![string match "levels *" $line]} {
            if {[string match "ERROR*" $line]} {
                error "the RTL run failed: $line"
            }
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] % 2 != 1} {
            error "register line not taken: $line"
        }
        set levels [dict create time [expr {[lindex $fields 0] * 1e-9}]]
        foreach {name value} [lrange $fields 1 end] {
            if {![regexp {^[01]+$} $value]} {
                error "register $name is $value at [lindex $fields 0] ns"
            }
            dict set levels $name $value
        }
        lappend result $levels
    }
    if {[llength $result] == 0} {
        error "the RTL run printed no register levels"
    }
    return $result
}

# Find the flip-flops of the converted netlist: instance, register, bit,
# cell and output net. The flow names a flip-flop after its register and
# bit, as tick_3___SDFFCE_PN0P_ for bit 3 of tick.
proc seq_current::flip_flops {netlist} {
    variable storage
    set result {}
    foreach line [split $netlist \n] {
        if {![regexp {^(x\S+)\s.*\s(\S+)\s+(sky130_fd_sc_hd__\S+)\s*$} $line -> instance output cell]} {
            continue
        }
        if {![regexp {dfxtp|dfrtp|dfstp|dfbbp|dlxtp|sdf} $cell]} {
            continue
        }
        if {![dict exists $storage $cell]} {
            error "flip-flop $instance is a $cell, whose storage nodes are not known"
        }
        if {![regexp {^x(.+?)(?:_(\d+)_)?__S?DFF\w*$} $instance -> register bit]} {
            error "flip-flop $instance is not named after a register"
        }
        lappend result [list $instance $register $bit $cell $output]
    }
    if {[llength $result] == 0} {
        error "no flip-flop in the netlist"
    }
    return $result
}

# Level of one flip-flop in a clock's register levels
proc seq_current::flop_level {levels register bit} {
    if {![dict exists $levels $register]} {
        error "the RTL gives no register $register"
    }
    set value [dict get $levels $register]
    if {$bit eq ""} {
        set bit 0
    }
    if {$bit >= [string length $value]} {
        error "the RTL's $register has no bit $bit"
    }
    return [string index $value end-$bit]
}

# Initial conditions that load one clock's register levels
proc seq_current::initial_conditions {flops levels} {
    variable storage
    set terms {}
    foreach flop $flops {
        lassign $flop instance register bit cell output
        set high [flop_level $levels $register $bit]
        lappend terms [format "v(xseq.%s)=%g" $output [expr {$high ? 1.8 : 0}]]
        foreach {node level_if_high} [dict get $storage $cell] {
            set level [expr {$high ? $level_if_high : !$level_if_high}]
            lappend terms [format "v(xseq.%s.%s)=%g" $instance $node [expr {$level ? 1.8 : 0}]]
        }
    }
    set lines {}
    foreach term $terms {
        lappend lines ".ic $term"
    }
    return $lines
}

# Deck of one segment. It starts one clock before its window, at the
# levels of that clock, and measures the window and every flip-flop's
# output at the window's end.
proc seq_current::segment_deck {mode pdk_root netlist flops start_levels clocks {tight 0}} {
    variable max_step
    variable period
    variable lead
    variable outputs
    set window_start $period
    set stop [expr {(1 + $clocks) * $period}]
    set fast [expr {$mode eq "fast" ? 1.8 : 0}]
    set lines [deck_frame "* Sequencer supply current in $mode mode, one segment" $pdk_root $netlist $tight \
        "* Clock and pins through kit buffers, reset released long before" \
        [format "vclk clk_in 0 pulse(0 1.8 %g 1n 1n %g %g)" $lead \
            [expr {$period / 2 - 1e-9}] $period] \
        "vrst rst_in 0 1.8" $fast]
    lappend lines "" "* Register levels of the RTL at the segment's first clock"
    lappend lines {*}[initial_conditions $flops $start_levels]
    set saves [list i(vdd)]
    foreach flop $flops {
        lappend saves "v(xseq.[lindex $flop 4])"
    }
    lappend lines "" ".control" "set num_threads=1" \
        "save [join $saves]" \
        [format "tran 1n %g 0 %g" $stop $max_step] \
        [format "meas tran i_mean avg i(vdd) from=%g to=%g" $window_start $stop]
    foreach flop $flops {
        lappend lines [format "meas tran q_%s find v(xseq.%s) at=%g" \
            [string tolower [lindex $flop 0]] [lindex $flop 4] $stop]
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Check a segment's flip-flops against the RTL at the end of its window
# and return its mean supply current in uA
proc seq_current::segment_current {log flops end_levels} {
    set current [measure $log i_mean]
    foreach flop $flops {
        lassign $flop instance register bit
        set volts [measure $log q_[string tolower $instance]]
        set expected [flop_level $end_levels $register $bit]
        if {($volts > 0.9) != $expected} {
            error [format "%s is at %.3f V at the end of the segment, the RTL has %s" \
                $instance $volts $expected]
        }
    }
    return [expr {-$current * 1e6}]
}

# Time-weighted mean of segments given as {clocks current} pairs
proc seq_current::combine {segments} {
    set charge 0.0
    set clocks 0
    foreach segment $segments {
        lassign $segment count current
        set charge [expr {$charge + $count * $current}]
        incr clocks $count
    }
    if {$clocks == 0} {
        error "no segment to combine"
    }
    return [expr {$charge / $clocks}]
}

# Run the RTL from the deck's reset and return a dict of register levels
# by the time of the sampling point, rounded to 0.1 ns
proc seq_current::rtl_levels {root folder mode clocks} {
    set image [file join $folder state.vvp]
    exec iverilog -g2012 -s sawcol_seq_state_tb -o $image \
        [file join $root tb sawcol_seq_state_tb.sv] [file join $root rtl sawcol_seq.sv] \
        {*}[seq_bench::cell_library] 2>@1
    set text [exec vvp -n $image +fast=[expr {$mode eq "fast"}] +clocks=$clocks]
    set result {}
    foreach levels [read_levels $text] {
        dict set result [format %.1f [expr {[dict get $levels time] * 1e9}]] $levels
    }
    return $result
}

# Simulate a whole row of a mode as segments, at most jobs at once, or
# only its first clocks (cover) in segments of another size
proc seq_current::segments {root folder pdk_root netlist mode jobs {cover ""} {size ""} {prefix ""}} {
    variable release
    variable period
    variable lead
    variable ticks
    variable slow_clocks
    variable segment_clocks
    set row_clocks [expr {$cover eq "" ? $ticks * $slow_clocks : $cover}]
    set size [expr {$size eq "" ? $segment_clocks : $size}]
    set flops [flip_flops [measure::read_file $netlist]]
    # Sampling points run from one clock before the row to the row's end.
    # The RTL prints them from the release of reset on.
    set first [expr {[row_start] - $lead - $period}]
    set before [expr {round(($first - $release) / $period)}]
    set levels [rtl_levels $root $folder $mode [expr {$before + $row_clocks + 2}]]
    set runs {}
    for {set offset 0} {$offset < $row_clocks} {incr offset $size} {
        set count [expr {min($size, $row_clocks - $offset)}]
        set begin [format %.1f [expr {($first + $offset * $period) * 1e9}]]
        set end [format %.1f [expr {($first + ($offset + 1 + $count) * $period) * 1e9}]]
        foreach time [list $begin $end] {
            if {![dict exists $levels $time]} {
                error "the RTL run has no register levels at $time ns"
            }
        }
        set name [format "%s_%04d" [expr {$prefix eq "" ? $mode : $prefix}] $offset]
        lappend runs [list $name $count [dict get $levels $begin] [dict get $levels $end]]
    }
    puts "seq_current: [llength $runs] segments of at most $size clocks, $jobs at once"

    # Run every segment, and again tight each one that left the RTL. A
    # segment whose deck is unchanged and whose log is finished is taken as
    # it is, whether it passes its check or not.
    set results {}
    set todo $runs
    foreach tight {0 1} {
        set batch {}
        set failed {}
        foreach run $todo {
            lassign $run name count start_levels end_levels
            set base [expr {$tight ? "${name}_tight" : $name}]
            set deck [segment_deck $mode $pdk_root $netlist $flops $start_levels $count $tight]
            set path [file join $folder $base.sp]
            # A finished log is one that gives the window's current
            if {[file exists $path] && [measure::read_file $path] eq $deck
                    && ![catch {measure [measure::read_file [file join $folder $base.log]] i_mean}]} {
                continue
            }
            measure::write_file $path $deck
            file delete -force [file join $folder $base.log] [file join $folder $base.time]
            lappend batch $base
        }
        if {[llength $batch] > 0} {
            puts "seq_current: running [llength $batch] segments[expr {$tight ? " tight" : ""}]"
            # xargs fails when a run fails; each log is read whatever the status
            catch {exec sh -c "cd '$folder' && printf '%s\\n' $batch |\
                xargs -P $jobs -I @ /usr/bin/time -o @.time -f 'cpu_seconds = %U'\
                ngspice -b -o @.log @.sp > /dev/null 2>&1"}
        }
        foreach run $todo {
            lassign $run name count start_levels end_levels
            set base [expr {$tight ? "${name}_tight" : $name}]
            set log [file join $folder $base.log]
            if {[catch {segment_current [measure::read_file $log] $flops $end_levels} current]} {
                puts "seq_current: segment $base left the RTL: $current"
                lappend failed $run
                continue
            }
            set cpu ?
            catch {regexp -line {cpu_seconds = (\S+)} [measure::read_file [file join $folder $base.time]] -> cpu}
            puts [format "seq_current: segment %s, %d clocks, %.4g uA, %s s of CPU" $base $count $current $cpu]
            lappend results [list $count $current]
        }
        set todo $failed
        if {[llength $todo] == 0} {
            break
        }
    }
    if {[llength $todo] > 0} {
        error "[llength $todo] segments left the RTL when run tight too: [join [lmap run $todo { lindex $run 0 }] {, }]"
    }
    return [combine $results]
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
        fail "usage: seq_current.tcl netlist FOLDER FLOW_WORK_HOME | fast|slow_start FOLDER | slow|slow_check FOLDER ?JOBS?"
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
    if {$step ni {fast slow slow_start slow_check}} {
        fail "unknown step $step"
    }
    if {![file readable $netlist]} {
        fail "$netlist is missing"
    }

    # A slow row as segments side by side; slow_check takes the first 80
    # clocks in two segments, to set against the single run of slow_start
    if {$step in {slow slow_check}} {
        set jobs [expr {$work eq "" ? 4 : $work}]
        set cover [expr {$step eq "slow" ? "" : 80}]
        set size [expr {$step eq "slow" ? "" : 40}]
        if {[catch {segments $root [file normalize $folder] $pdk_root $netlist slow $jobs $cover $size $step} current]} {
            fail $current
        }
        puts [format "%s_ua = %.4g" $step $current]
        return
    }

    # Simulate one row of the mode after reset, and again tight if it left
    # the RTL's phases. A deck that is unchanged and whose log already
    # passes its check is taken as it is.
    foreach tight {0 1} {
        set base [expr {$tight ? "${step}_tight" : $step}]
        set deck [file join $folder $base.sp]
        set log [file join $folder $base.log]
        set text [deck $step $pdk_root $netlist $tight]
        if {[file exists $deck] && [measure::read_file $deck] eq $text && [file exists $log]
                && ![catch {mean_current [measure::read_file $log] $step}]} {
            puts "seq_current: taking the $base row from $log"
        } else {
            measure::write_file $deck $text
            puts "seq_current: simulating a $base row in $deck"
            if {[catch {exec /usr/bin/time -f "cpu_seconds = %U" ngspice -b $deck > $log 2> $log.err} message]} {
                fail "ngspice failed ($message), see $log"
            }
        }
        if {![catch {mean_current [measure::read_file $log] $step} current]} {
            break
        }
        puts "seq_current: the $base row left the RTL: $current"
        if {$tight} {
            fail "$log: $current"
        }
    }
    set cpu ?
    catch {regexp -line {cpu_seconds = (\S+)} [measure::read_file $log.err] -> cpu}
    puts "seq_current: $base row took $cpu s of CPU"
    puts [format "%s_ua = %.4g" $step $current]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    seq_current::main $argv
}
