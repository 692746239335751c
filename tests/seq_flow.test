# Sequencer flow report reader tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow seq_flow.tcl]
set cases [file join $root tests cases seq_flow]

proc session {corner setup hold {extra ""}} {
    return "OpenROAD 26Q2\ncorner $corner\n${extra}Startpoint: y\n     97.0100   slack (MET)\nworst slack max $setup\nworst slack min $hold\n"
}

proc case_file {name} {
    return [seq_flow::read_report [file join $::cases $name]]
}

# Timing sessions of the routed sequencer
test seq_flow-1.1 {a session of the slow corner reads its slacks} -body {
    seq_flow::corner_slacks [case_file sta_slow.log]
} -result {corner slow setup 96.8718 hold 0.3123}

test seq_flow-1.2 {a session of the fast corner reads its slacks} -body {
    seq_flow::corner_slacks [case_file sta_fast.log]
} -result {corner fast setup 98.8024 hold 0.1944}

test seq_flow-1.3 {a negative slack is read with its sign} -body {
    seq_flow::corner_slacks [session slow -1.2500 -0.0300]
} -result {corner slow setup -1.2500 hold -0.0300}

# Worst over both corners, in both orders
test seq_flow-2.1 {setup from the slow corner and hold from the fast one} -body {
    seq_flow::worst_slacks [list [session slow 96.8718 0.3123] [session fast 98.8024 0.1944]]
} -result {setup 96.8718 hold 0.1944}

test seq_flow-2.2 {the same with the fast corner first} -body {
    seq_flow::worst_slacks [list [session fast 98.8024 0.1944] [session slow 96.8718 0.3123]]
} -result {setup 96.8718 hold 0.1944}

test seq_flow-2.3 {setup from the fast corner and hold from the slow one} -body {
    seq_flow::worst_slacks [list [session slow 12.0 -0.5] [session fast 10.0 0.25]]
} -result {setup 10.0 hold -0.5}

test seq_flow-2.4 {the same with the fast corner first} -body {
    seq_flow::worst_slacks [list [session fast 10.0 0.25] [session slow 12.0 -0.5]]
} -result {setup 10.0 hold -0.5}

test seq_flow-2.5 {a negative setup slack is the worst} -body {
    seq_flow::worst_slacks [list [session slow -3.5 0.3] [session fast 2.0 0.2]]
} -result {setup -3.5 hold 0.2}

test seq_flow-2.6 {one corner alone fails} -body {
    seq_flow::worst_slacks [list [session slow 96.8718 0.3123]]
} -returnCodes error -result "corner fast is not reported"

test seq_flow-2.7 {a corner twice fails} -body {
    seq_flow::worst_slacks [list [session slow 1.0 0.3] [session slow 2.0 0.2]]
} -returnCodes error -result "corner slow is reported twice"

test seq_flow-2.8 {an unknown corner fails} -body {
    seq_flow::worst_slacks [list [session slow 1.0 0.3] [session typical 2.0 0.2]]
} -returnCodes error -result "unexpected corner typical"

# Missing and garbled sessions
test seq_flow-3.1 {a missing report fails} -body {
    seq_flow::read_report [file join $cases no_such_report.log]
} -returnCodes error -match glob -result "report * is missing"

test seq_flow-3.2 {an empty report fails} -body {
    seq_flow::read_report [file join $cases empty.rpt]
} -returnCodes error -match glob -result "report * is empty"

test seq_flow-3.3 {a session cut before its hold slack fails} -body {
    seq_flow::corner_slacks "corner slow\nworst slack max 96.8718\n"
} -returnCodes error -result "no hold slack in the report"

test seq_flow-3.4 {an infinite slack fails} -body {
    seq_flow::corner_slacks [session slow INF 0.3]
} -returnCodes error -result "setup slack is not a number: INF"

test seq_flow-3.5 {a garbled slack fails} -body {
    seq_flow::corner_slacks [session fast 98.80.24 0.19]
} -returnCodes error -result "setup slack is not a number: 98.80.24"

test seq_flow-3.6 {a slack given twice fails} -body {
    seq_flow::corner_slacks "[session slow 1.0 0.3]worst slack min 0.1\n"
} -returnCodes error -result "hold slack given 2 times"

test seq_flow-3.7 {a session without its corner fails} -body {
    seq_flow::corner_slacks "worst slack max 1.0\nworst slack min 0.3\n"
} -returnCodes error -result "the report names 0 corners, not one"

test seq_flow-3.8 {an unconstrained endpoint fails} -body {
    seq_flow::corner_slacks [session slow 1.0 0.3 "Warning: There are 2 unconstrained endpoints.\n"]
} -returnCodes error -result "timing is not fully constrained: Warning: There are 2 unconstrained endpoints."

# Detailed router's report and log
set finished "\[INFO DRT-0199\]   Number of violations = 195.\n\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0198\] Complete detail routing.\n"

test seq_flow-4.1 {an empty report after a clean route reads zero} -body {
    seq_flow::route_violations "" $finished
} -result 0

test seq_flow-4.2 {listed violations are counted} -body {
    seq_flow::route_violations [case_file route_drc_two.rpt] \
        "\[INFO DRT-0199\]   Number of violations = 2.\n\[INFO DRT-0198\] Complete detail routing.\n"
} -result 2

test seq_flow-4.3 {a report that disagrees with the log fails} -body {
    seq_flow::route_violations "" \
        "\[INFO DRT-0199\]   Number of violations = 3.\n\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result "the router's report lists 0 violations but its log counts 3"

test seq_flow-4.4 {a router that did not finish fails} -body {
    seq_flow::route_violations "" "\[INFO DRT-0199\]   Number of violations = 0.\n"
} -returnCodes error -result "the router's log does not show a finished detailed route"

test seq_flow-4.5 {a log without a count fails} -body {
    seq_flow::route_violations "" "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result "the router's log gives no violation count"

test seq_flow-4.6 {a garbled count fails} -body {
    seq_flow::route_violations "" \
        "\[INFO DRT-0199\]   Number of violations = x.\n\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -match glob -result "*not a number: x"

test seq_flow-4.7 {a missing router report fails, an empty one does not} -body {
    list [catch {seq_flow::read_report [file join $cases no_such.rpt] 1}] \
        [seq_flow::read_report [file join $cases empty.rpt] 1]
} -result {1 {}}

cleanupTests
