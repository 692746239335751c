#!/usr/bin/env tclsh
# Gate-level sequencer netlist to SPICE

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

namespace eval seq_spice {
    variable ports {clk rst_n fast rs tg r s y az c1 c2 spd smp}
    variable supplies {VPWR vdd VPB vdd VGND vss VNB vss}
}

# Name of a net or instance as Verilog and SPEF both give it, without
# escapes: \tick[4] and tick\[4\] are both tick[4]
proc seq_spice::plain {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\" && ![string match {*\\[[]*} $name]} {
        return [string range $name 1 end]
    }
    return [string map {\\ {}} $name]
}

# Name that SPICE takes: every character but letters, digits and the
# underscore becomes an underscore
proc seq_spice::spice_name {name} {
    return [regsub -all {[^A-Za-z0-9_]} [plain $name] _]
}

# Read the pin order of every subcircuit in a SPICE library
proc seq_spice::subckt_pins {text} {
    set text [regsub -all {\n\+} $text " "]
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set list {}
            foreach word $rest {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend list $word
            }
            dict set pins $name $list
        }
    }
    if {[dict size $pins] == 0} {
        error "no subcircuit in the cell library"
    }
    return $pins
}

# Read a flat gate-level Verilog module: its ports, its instances with their
# pin connections, and the nets that assign statements join
proc seq_spice::parse_verilog {text} {
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all -line {//.*$} $text "" text
    set module ""
    set ports {}
    set instances {}
    set aliases {}
    set ended 0
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> module list]} {
            continue
        }
        if {[regexp {^endmodule\M\s*(.*)$} $statement -> rest]} {
            set ended 1
            set statement [string trim $rest]
            if {$statement eq ""} {
                continue
            }
        }
        if {$module eq ""} {
            error "statement before the module header: [string range $statement 0 60]"
        }
        if {[regexp {^(input|output|inout)\s+(\S+)$} $statement -> direction name]} {
            lappend ports [plain $name] $direction
            continue
        }
        if {[regexp {^(input|output|inout|wire)\s+\[} $statement]} {
            error "bus declaration is not taken: $statement"
        }
        if {[regexp {^wire\s+(\S+)$} $statement]} {
            continue
        }
        if {[regexp {^assign\s+(\\\S+\s|\S+)\s*=\s*(\\\S+\s*|\S+)$} $statement -> left right]} {
            lappend aliases [plain $left] [plain $right]
            continue
        }
        if {[regexp {^(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)$} $statement -> cell name body]} {
            set pins {}
            set rest $body
            while {[regexp {^\s*\.(\w+)\s*\(([^()]*)\)\s*,?(.*)$} $rest -> pin net rest]} {
                lappend pins $pin [string trim $net]
            }
            if {[string trim $rest] ne ""} {
                error "instance [plain $name]: connection not taken: [string trim $rest]"
            }
            lappend instances [list $cell [plain $name] $pins]
            continue
        }
        error "statement not taken: [string range $statement 0 60]"
    }
    if {$module eq ""} {
        error "no module in the netlist"
    }
    if {!$ended} {
        error "module $module has no endmodule"
    }
    return [dict create module $module ports $ports instances $instances aliases $aliases]
}

# Read the total wire capacitance of every net from a SPEF, in farads
proc seq_spice::spef_caps {text} {
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)\s*$} $text -> scale unit]} {
        error "SPEF gives no capacitance unit"
    }
    set units {F 1.0 PF 1e-12 FF 1e-15 NF 1e-9}
    if {![dict exists $units [string toupper $unit]] || ![string is double -strict $scale]} {
        error "SPEF capacitance unit $scale $unit is not taken"
    }
    set factor [expr {$scale * [dict get $units [string toupper $unit]]}]
    set names [dict create]
    foreach {- index name} [regexp -all -inline -line {^(\*\d+)\s+(\S+)\s*$} $text] {
        dict set names $index [plain $name]
    }
    set caps [dict create]
    foreach {- net total} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $text] {
        if {[dict exists $names $net]} {
            set net [dict get $names $net]
        } else {
            set net [plain $net]
        }
        if {![string is double -strict $total] || $total < 0} {
            error "net $net has a capacitance that is not taken: $total"
        }
        dict set caps $net [expr {$total * $factor}]
    }
    if {[dict size $caps] == 0} {
        error "SPEF has no net"
    }
    return $caps
}

# Write the module as a subcircuit with the ports in the given order and
# vdd and vss last. Ties become the supplies, and an output left open gets
# a node of its own.
proc seq_spice::subckt {design pins {caps {}} {source ""}} {
    variable ports
    variable supplies

    # Check the ports
    set declared [dict get $design ports]
    if {[lsort [dict keys $declared]] ne [lsort $ports]} {
        error "module ports [lsort [dict keys $declared]] are not [lsort $ports]"
    }

    # Join the nets of assign statements
    set alias [dict create]
    foreach {left right} [dict get $design aliases] {
        while {[dict exists $alias $right]} {
            set right [dict get $alias $right]
        }
        if {$left in $ports && $right ni $ports} {
            dict set alias $right $left
        } else {
            dict set alias $left $right
        }
    }

    set module [dict get $design module]
    set lines [list "* $module as SPICE from the kit's cell netlists"]
    if {$source ne ""} {
        lappend lines "* generated by flow/seq_spice.tcl from $source"
    }
    lappend lines ".subckt $module [join $ports] vdd vss"
    set names [dict create]
    set used [dict create]
    foreach instance [dict get $design instances] {
        lassign $instance cell name connections
        if {![dict exists $pins $cell]} {
            error "cell $cell of instance $name is not in the cell library"
        }
        set nodes {}
        foreach pin [dict get $pins $cell] {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
                continue
            }
            if {![dict exists $connections $pin] || [dict get $connections $pin] eq ""} {
                if {[regexp {^(X|Y|Q|Q_N|GCLK|HI|LO|COUT|SUM)$} $pin]} {
                    lappend nodes open_[spice_name $name]_$pin
                    continue
                }
                error "input $pin of instance $name is not connected"
            }
            set net [dict get $connections $pin]
            switch -regexp -- $net {
                {^1'b0$} {lappend nodes vss; continue}
                {^1'b1$} {lappend nodes vdd; continue}
            }
            set net [plain $net]
            while {[dict exists $alias $net]} {
                set net [dict get $alias $net]
            }
            set node [spice_name $net]
            if {[dict exists $names $node] && [dict get $names $node] ne $net} {
                error "nets $net and [dict get $names $node] both become $node"
            }
            dict set names $node $net
            dict set used $net 1
            lappend nodes $node
        }
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $pins $cell]} {
                error "instance $name connects $pin, which $cell does not have"
            }
        }
        lappend lines "x[spice_name $name] [join $nodes] $cell"
    }

    # Wire capacitance of every net in use, to vss
    set count 0
    foreach net [lsort [dict keys $used]] {
        if {[dict exists $caps $net] && [dict get $caps $net] > 0} {
            lappend lines [format "cw%d %s vss %.4g" [incr count] [spice_name $net] [dict get $caps $net]]
        }
    }
    lappend lines ".ends $module"
    return "[join $lines \n]\n"
}

# Convert a routed netlist with its SPEF into a SPICE file
proc seq_spice::convert {verilog spef library output} {
    set design [parse_verilog [measure::read_file $verilog]]
    set pins [subckt_pins [measure::read_file $library]]
    set caps [expr {$spef eq "" ? {} : [spef_caps [measure::read_file $spef]]}]
    set text [subckt $design $pins $caps $verilog]
    measure::write_file $output $text
    return [llength [dict get $design instances]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: seq_spice.tcl NETLIST.v SPEF|- CELLS.spice OUTPUT.spice"
        exit 1
    }
    lassign $argv verilog spef library output
    if {$spef eq "-"} {
        set spef ""
    }
    if {[catch {seq_spice::convert $verilog $spef $library $output} count]} {
        puts stderr "seq_spice: $count"
        exit 1
    }
    puts "seq_spice: $count instances from $verilog into $output"
}
