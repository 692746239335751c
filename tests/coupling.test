# Coupling check tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout coupling.tcl]
set cases [file join $root tests cases coupling]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    file join $::cases $name
}

# values
test value-suffixes {SPICE scale suffixes, with or without a unit} -body {
    list [near [coupling::value 2.5f] 2.5e-15 1e-24] [near [coupling::value 0.3p] 3e-13 1e-24] \
        [near [coupling::value 4.1fF] 4.1e-15 1e-24] [near [coupling::value 1e-15] 1e-15 1e-24]
} -result {1 1 1 1}

test value-garbled {a word is not a capacitance} -body {
    coupling::value big
} -returnCodes error -match glob -result {not a capacitance*}

# reading
test read-sums-pairs {capacitors of one pair add up, in either order, in fF} -body {
    set couplings [coupling::read_netlist [case core_small.spice]]
    list [near [coupling::between $couplings vcm outp] 3.0] [near [coupling::between $couplings outp vcm] 3.0] \
        [near [coupling::between $couplings vcm outn] 1.0]
} -result {1 1 1}

test read-own-cell {capacitors of another subcircuit are left out} -body {
    coupling::between [coupling::read_netlist [case core_small.spice]] a b
} -result 0.0

test read-self-pair {no pair of a net with itself is kept} -body {
    dict exists [coupling::read_netlist [case core_small.spice]] {xsc_lr xsc_lr}
} -result 0

test read-garbled {a line that is no capacitor fails} -body {
    coupling::read_netlist [case core_garbled.spice]
} -returnCodes error -match glob -result {line 3 of * is not understood*}

test read-no-value {a capacitor without a value fails} -body {
    coupling::read_netlist [case core_no_value.spice]
} -returnCodes error -match glob -result {line 2 of * has no value*}

test read-unended {a subcircuit without .ends fails} -body {
    coupling::read_netlist [case core_unended.spice]
} -returnCodes error -match glob -result {*has no .ends}

test read-missing-cell {a netlist without the core fails} -body {
    coupling::read_netlist [case core_small.spice] sawcol_ota
} -returnCodes error -match glob -result {no subcircuit sawcol_ota*}

test read-missing-file {a missing netlist fails} -body {
    coupling::read_netlist [case nothing.spice]
} -returnCodes error -match glob -result {no netlist*}

# comparing
test worst-shared {a shared net is compared with itself against both outputs} -body {
    lassign [coupling::worst [coupling::read_netlist [case core_small.spice]] outp outn] net difference
    list $net [near $difference 2.0]
} -result {vcm 1}

test worst-mirror {a net of one half is compared with its mirror net} -body {
    lassign [coupling::worst [coupling::read_netlist [case core_small.spice]] inp inn] net difference
    list $net [near $difference 0.3]
} -result {xsc_ls 1}

test partner-both-ways {mirror nets map both ways, and shared nets onto themselves} -body {
    list [coupling::partner xsc_lr] [coupling::partner xsc_ls] [coupling::partner vcm]
} -result {xsc_ls xsc_lr vcm}

test require-missing {nets of the mirror table that the extraction lacks are named} -body {
    coupling::require_nets [coupling::read_netlist [case core_small.spice]]
} -returnCodes error -match glob -result {nets missing from the extraction: *xota_fp*}

cleanupTests
