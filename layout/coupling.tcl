# Coupling balance of the extracted core

namespace eval coupling {
    variable cell sawcol_core

    # Mirror nets of the two halves, as the extraction names them. Every
    # other net is shared by both halves and is compared with itself.
    variable mirror {
        inp              inn
        outp             outn
        xsc_lr           xsc_ls
        xsc_fn           xsc_fp
        xsc_xazn_en_b    xsc_xazp_en_b
        xsc_xfnv_en_b    xsc_xfpv_en_b
        xsc_xfno_en_b    xsc_xfpo_en_b
        xcmfb_rpt        xcmfb_rnt
        xcmfb_rpb        xcmfb_rnb
        xcmfb_xptr_en_b  xcmfb_xntr_en_b
        xcmfb_xpbv_en_b  xcmfb_xnbv_en_b
        xcmfb_xpbo_en_b  xcmfb_xnbo_en_b
        xcmfb_xptc_en_b  xcmfb_xntc_en_b
        xota_fp          xota_fn
        xota_ap          xota_an
        xota_bp          xota_bn
        xota_snp         xota_snn
        xota_zp          xota_zn
    }

    # Each output or input is compared with its partner in the other half
    variable targets {outp outn inp inn}
}

# Read a value with an optional SPICE scale suffix, in farads
proc coupling::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$} $text -> number suffix]} {
        error "not a capacitance: $text"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# Read the capacitors between nets of one subcircuit into a dict keyed by
# the sorted pair of nets, in fF. Every line of the subcircuit must be a
# device, a capacitor, a comment or a dot card.
proc coupling::read_netlist {path {cell ""}} {
    if {$cell eq ""} {
        set cell $coupling::cell
    }
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set couplings [dict create]
    set inside 0
    set found 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$line eq "" || [string index $line 0] in {* + X x}} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {[string index $line 0] in {C c}} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4} {
                error "line $number of $path is not a capacitor between two nets: $line"
            }
            lassign $fields - first second text
            if {[catch {value $text} farads]} {
                error "line $number of $path has no value: $line"
            }
            if {$first eq $second} {
                continue
            }
            set key [lsort [list $first $second]]
            if {![dict exists $couplings $key]} {
                dict set couplings $key 0.0
            }
            dict set couplings $key [expr {[dict get $couplings $key] + $farads * 1e15}]
            continue
        }
        error "line $number of $path is not understood: $line"
    }
    if {!$found} {
        error "no subcircuit $cell in $path"
    }
    if {$inside} {
        error "subcircuit $cell in $path has no .ends"
    }
    if {[dict size $couplings] == 0} {
        error "no capacitors in $cell of $path"
    }
    return $couplings
}

# Nets that appear in the couplings
proc coupling::nets {couplings} {
    set nets [dict create]
    foreach key [dict keys $couplings] {
        foreach net $key {
            dict set nets $net 1
        }
    }
    return [lsort [dict keys $nets]]
}

# Coupling between two nets in fF, zero where none was extracted
proc coupling::between {couplings first second} {
    set key [lsort [list $first $second]]
    if {[dict exists $couplings $key]} {
        return [dict get $couplings $key]
    }
    return 0.0
}

# Mirror of a net, or the net itself where it is shared
proc coupling::partner {net} {
    variable mirror
    foreach {first second} $mirror {
        if {$net eq $first} {
            return $second
        }
        if {$net eq $second} {
            return $first
        }
    }
    return $net
}

# Fail unless every target and every net of the mirror table is there
proc coupling::require_nets {couplings} {
    variable mirror
    variable targets
    set present [nets $couplings]
    set missing {}
    foreach net [lsort -unique [concat $targets $mirror]] {
        if {$net ni $present} {
            lappend missing $net
        }
    }
    if {[llength $missing] > 0} {
        error "nets missing from the extraction: [join $missing {, }]"
    }
}

# Largest difference, over every net, between its coupling to FIRST and
# its mirror's coupling to SECOND. Returns {net difference}.
proc coupling::worst {couplings first second} {
    set worst_net ""
    set worst -1.0
    foreach net [nets $couplings] {
        if {$net in [list $first $second]} {
            continue
        }
        set difference [expr {abs([between $couplings $net $first] \
            - [between $couplings [partner $net] $second])}]
        if {$difference > $worst} {
            set worst $difference
            set worst_net $net
        }
    }
    return [list $worst_net $worst]
}

proc coupling::main {path} {
    puts "coupling: reading $path"
    set couplings [read_netlist $path]
    require_nets $couplings
    puts "coupling: [dict size $couplings] capacitors between [llength [nets $couplings]] nets"

    set largest 0.0
    foreach {first second figure} {outp outn out_ff inp inn in_ff} {
        lassign [worst $couplings $first $second] net difference
        puts [format "coupling: %s differs most, %.3f fF to %s against %.3f fF from %s to %s" \
            $net [between $couplings $net $first] $first \
            [between $couplings [partner $net] $second] [partner $net] $second]
        puts [format "%s = %.3f" $figure $difference]
        set largest [expr {max($largest, $difference)}]
    }
    puts [format "pn_ff = %.3f" $largest]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_NETLIST)]} {
        set path $env(SIGNOFF_NETLIST)
    } else {
        puts stderr "coupling: give the extracted netlist, or set SIGNOFF_NETLIST"
        exit 2
    }
    if {[catch {coupling::main $path} message]} {
        puts stderr "coupling: $message"
        exit 1
    }
}
