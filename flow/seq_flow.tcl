#!/usr/bin/env tclsh
# Sequencer through the sky130hd flow

namespace eval seq_flow {
    variable corners {slow ss_100C_1v60 fast ff_n40C_1v95}
}

# Read a report, or fail if it is missing or empty where it must not be
proc seq_flow::read_report {path {may_be_empty 0}} {
    if {![file exists $path]} {
        error "report $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {!$may_be_empty && [string trim $text] eq ""} {
        error "report $path is empty"
    }
    return $text
}

# Read one number that a report gives exactly once
proc seq_flow::one_number {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] == 0} {
        error "no $what in the report"
    }
    if {[llength $found] != 2} {
        error "$what given [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
        error "$what is not a number: $value"
    }
    return $value
}

# Read the corner and the worst setup and hold slack of one timing session.
# An unconstrained endpoint or any other complaint of check_setup fails.
proc seq_flow::corner_slacks {text} {
    set names [regexp -all -inline -line {^corner (\S+)\s*$} $text]
    if {[llength $names] != 2} {
        error "the report names [expr {[llength $names] / 2}] corners, not one"
    }
    set complaints [regexp -all -inline -line {^Warning: There (?:is|are) \d+ .*$} $text]
    if {[llength $complaints] > 0} {
        error "timing is not fully constrained: [lindex $complaints 0]"
    }
    return [dict create \
        corner [lindex $names 1] \
        setup [one_number $text {^worst slack max (\S+)\s*$} "setup slack"] \
        hold [one_number $text {^worst slack min (\S+)\s*$} "hold slack"]]
}

# Take the worst setup and hold slack over the slow and the fast corner
proc seq_flow::worst_slacks {reports} {
    set seen {}
    set setup {}
    set hold {}
    foreach text $reports {
        set slacks [corner_slacks $text]
        set corner [dict get $slacks corner]
        if {$corner ni {slow fast}} {
            error "unexpected corner $corner"
        }
        if {$corner in $seen} {
            error "corner $corner is reported twice"
        }
        lappend seen $corner
        if {$setup eq "" || [dict get $slacks setup] < $setup} {
            set setup [dict get $slacks setup]
        }
        if {$hold eq "" || [dict get $slacks hold] < $hold} {
            set hold [dict get $slacks hold]
        }
    }
    foreach corner {slow fast} {
        if {$corner ni $seen} {
            error "corner $corner is not reported"
        }
    }
    return [dict create setup $setup hold $hold]
}

# Count the detailed router's violations. Its report lists each violation
# and is empty when there are none, so the count must agree with the last
# count in the router's log, which must have finished.
proc seq_flow::route_violations {report log} {
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.} $log]} {
        error "the router's log does not show a finished detailed route"
    }
    set counts [regexp -all -inline -line {Number of violations = (\S+)\.\s*$} $log]
    if {[llength $counts] == 0} {
        error "the router's log gives no violation count"
    }
    set logged [lindex $counts end]
    if {![string is digit -strict $logged]} {
        error "the router's log gives a violation count that is not a number: $logged"
    }
    set listed [llength [regexp -all -inline -line {^\s*violation type:} $report]]
    if {$listed != $logged} {
        error "the router's report lists $listed violations but its log counts $logged"
    }
    return $listed
}

# Run a tool into a log, or stop the script if it fails
proc seq_flow::run {what log args} {
    puts "seq_flow: $what"
    if {[catch {exec {*}$args >& $log} message]} {
        puts [exec tail -n 30 $log]
        puts stderr "seq_flow: $what failed ($message), see $log"
        exit 1
    }
}

proc seq_flow::fail {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

proc seq_flow::main {} {
    variable corners
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root

    # Check the tools and the kit
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    foreach tool {make openroad} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the path"
        }
    }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set libraries [file join $::env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd lib]

    # Run the flow from a clean folder on two threads
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set ::env(NUM_CORES) 2
    run "synthesis, floorplan, placement, clock tree and routing in $work" \
        [file join $work flow.log] \
        make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work

    set base [file join sky130hd sawcol_seq base]
    set results [file join $work results $base]
    set reports [file join $work reports $base]
    set logs [file join $work logs $base]

    # Find the clock gates in the routed netlist
    if {[catch {read_report [file join $results 6_final.v]} netlist]} {
        fail $netlist
    }
    set gates [llength [regexp -all -inline -line {^\s*sky130_fd_sc_hd__dlclkp_\d+ } $netlist]]
    puts "seq_flow: $gates clock gates in the routed netlist"
    if {$gates < 2} {
        fail "the routed netlist has $gates clock gates, not the tick and synchroniser gates"
    }

    # Time the routed design with its parasitics, one corner a session
    set sessions {}
    foreach {corner library} $corners {
        set log [file join $work sta_$corner.log]
        set ::env(SEQ_CORNER) $corner
        set ::env(SEQ_LIBERTY) [file join $libraries sky130_fd_sc_hd__$library.lib]
        set ::env(SEQ_ODB) [file join $results 6_final.odb]
        set ::env(SEQ_SPEF) [file join $results 6_final.spef]
        set ::env(SEQ_SDC) [file join $root flow constraint.sdc]
        run "timing at the $corner corner ($library)" $log \
            openroad -no_init -exit [file join $root flow sta.tcl]
        if {[catch {read_report $log} text]} {
            fail $text
        }
        if {[catch {corner_slacks $text} slacks]} {
            fail "$log: $slacks"
        }
        puts "seq_flow: $corner corner, setup slack [dict get $slacks setup] ns,\
              hold slack [dict get $slacks hold] ns"
        lappend sessions $text
    }
    if {[catch {worst_slacks $sessions} worst]} {
        fail $worst
    }

    # Count the routing violations
    if {[catch {
        set drc [read_report [file join $reports 5_route_drc.rpt] 1]
        set router [read_report [file join $logs 5_2_route.log]]
        route_violations $drc $router
    } violations]} {
        fail $violations
    }

    puts "clock_gates = $gates"
    puts "setup_slack_ns = [dict get $worst setup]"
    puts "hold_slack_ns = [dict get $worst hold]"
    puts "route_violations = $violations"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    seq_flow::main
}
