# sawcol core layout

set here [file dirname [file normalize [info script]]]
source [file join $here geometry.tcl]
source [file join $here draw.tcl]

# Choose the part to draw: core, sc, cmfb or ota
set part core
if {[info exists ::env(SAWCOL_PART)]} {
    set part $::env(SAWCOL_PART)
}
set out_dir [file join [file dirname $here] build layout]
file mkdir [file join $out_dir probe_$part]

# Join nets that the core ties together. The OTA's common-mode reference
# and the CMFB's refresh reference are both vcm in the core, but ports of
# their own when a part is drawn alone.
set joined [dict create]
if {$part eq "core"} {
    set joined [dict create cmref vcm]
}

# Read the sizes of one cell's own devices from its xschem netlist: model,
# total width, length and fingers for a transistor, width and length for a
# capacitor. Children that xschem writes into the same file are skipped.
proc netlist_sizes {cell} {
    set path [file join [file dirname $::here] build xschem $cell.spice]
    if {![file exists $path]} {
        error "no netlist $path (run make xschem)"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set sizes [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^x(\S+)\s.*\ssky130_fd_pr__(\S+)\s+(.*)$} $line -> name model params]} {
            set values [dict create]
            foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $params] {
                dict set values [string tolower $key] $value
            }
            if {[string match cap_* $model]} {
                dict set sizes $name [list [dict get $values w] [dict get $values l]]
            } elseif {[string match res_* $model]} {
                dict set sizes $name [list $model [dict get $values l]]
            } else {
                dict set sizes $name [list $model [dict get $values w] [dict get $values l] [dict get $values nf]]
            }
        }
    }
    if {[dict size $sizes] == 0} {
        error "no devices of $cell in $path"
    }
    return $sizes
}

# Device sizes, keyed PART.DEVICE, as the schematics give them. The
# common-mode pair is drawn in two fingers each, one more than in the
# schematic, so that it interleaves. LVS merges the fingers.
foreach {prefix cell} {tgate sawcol_tgate mid sawcol_tgate_mid sc sawcol_sc cmfb sawcol_cmfb ota sawcol_ota} {
    dict for {name value} [netlist_sizes $cell] {
        set size($prefix.$name) $value
    }
}
foreach prefix {tgate mid} {
    foreach {role name} {n M1 p M2 inv_p M3 inv_n M4} {
        set size($prefix.$role) $size($prefix.$name)
    }
}
set size(sc.unit) $size(sc.C1)
foreach key {ota.MCX ota.MCY} {
    lset size($key) 3 2
}

# Device table: name -> kind, size key, nets
set devices [dict create]

proc mos {name key drain gate source body} {
    global devices joined
    set nets [geometry::rename_nets [list $drain $gate $source $body] $joined]
    dict set devices $name [list mos $key $nets]
}

proc cap {name key top bottom} {
    global devices joined
    set nets [geometry::rename_nets [list $top $bottom] $joined]
    dict set devices $name [list cap $key $nets]
}

proc res {name key top bottom} {
    global devices joined
    set nets [geometry::rename_nets [list $top $bottom] $joined]
    dict set devices $name [list res $key $nets]
}

# Add a transmission gate with its own inverter. With "turned", the PMOS
# is drawn with source and drain exchanged, which LVS accepts.
proc tgate {name kind a b en {turned ""}} {
    set enb $name.enb
    mos $name.M1 $kind.n $a $en $b vss
    if {$turned eq "turned"} {
        mos $name.M2 $kind.p $a $enb $b vdd
    } else {
        mos $name.M2 $kind.p $b $enb $a vdd
    }
    mos $name.M3 $kind.inv_p $enb $en vdd vdd
    mos $name.M4 $kind.inv_n $enb $en vss vss
}

# Switch-capacitor network
tgate sc.r tgate col lr r
tgate sc.s tgate col ls s
# The Y switch's PMOS is turned, so lr and ls each reach the same number of
# channels and meet the inverter spines equally often
tgate sc.y tgate lr ls y turned
tgate sc.azn mid outp inn az
tgate sc.azp mid outn inp az
tgate sc.fnv mid vcm fn az_late
tgate sc.fpv mid vcm fp az_late
tgate sc.fno mid outp fn y
tgate sc.fpo mid outn fp y
mos sc.M1 sc.M1 az_b az vdd vdd
mos sc.M2 sc.M2 az_b az vss vss
mos sc.M3 sc.M3 az_late az_b vdd vdd
mos sc.M4 sc.M4 az_late az_b vss vss
cap sc.C17 sc.C17 az_b vss
foreach {group top bottom} {R inn lr S inp ls FN inn fn FP inp fp} {
    for {set unit 1} {$unit <= 4} {incr unit} {
        cap sc.$group$unit sc.unit $top $bottom
    }
}
# Dummy units have both plates on vss, so they shield the array's edge
cap dummy sc.unit dummy vss

# Common-mode feedback
cap cmfb.C1 cmfb.C1 cmc outp
cap cmfb.C2 cmfb.C2 cmc outn
cap cmfb.C3 cmfb.C3 rpt rpb
cap cmfb.C4 cmfb.C4 rnt rnb
tgate cmfb.pbv mid vcm rpb c1
tgate cmfb.ptr mid cmref rpt c1
tgate cmfb.nbv mid vcm rnb c1
tgate cmfb.ntr mid cmref rnt c1
tgate cmfb.pbo mid outp rpb c2
tgate cmfb.ptc mid cmc rpt c2
tgate cmfb.nbo mid outn rnb c2
tgate cmfb.ntc mid cmc rnt c2

# OTA: folded cascode with an NMOS input pair and a class-AB output. MCT
# is turned, so that o.ctail leaves downwards only, with the pair's sources.
foreach {name drain gate source body} {
    MBP o.ibpx ibp vdd vdd      MPS1 o.fp ibp vdd vdd       MPS2 o.fn ibp vdd vdd
    MAP1 o.xp o.xp vdd vdd      MANS o.vfn ibp vdd vdd      MCP o.vcp o.vcp vdd vdd
    MCNS o.vcn ibp vdd vdd      MOP1 outp o.ap vdd vdd      MOP2 outn o.an vdd vdd
    MPC1 o.ap o.vcp o.fp vdd    MPC2 o.an o.vcp o.fn vdd    MAP2 o.vfp o.vfp o.xp vdd
    MFP1 o.bp o.vfp o.ap vdd    MFP2 o.bn o.vfp o.an vdd    MFN1 o.ap o.vfn o.bp vss
    MFN2 o.an o.vfn o.bn vss    M1 o.fp inp o.tail vss      M2 o.fn inn o.tail vss
    MCX o.vbc cmc o.ctail vss   MCY o.vby cmref o.ctail vss   MCT vss ibn o.ctail vss
    MNC1 o.bp o.vcn o.snp vss   MNC2 o.bn o.vcn o.snn vss
    MAN2 o.vfn o.vfn o.xn vss   MPD o.vbc o.vbc vdd vdd     MPS3 o.fp o.vbc vdd vdd
    MPS4 o.fn o.vbc vdd vdd     MON1 outp o.bp vss vss      MON2 outn o.bn vss vss
    MBN o.ibnx ibn vss vss      MNS1 o.snp ibn vss vss      MNS2 o.snn ibn vss vss
    MAN1 o.xn o.xn vss vss      MAS o.vfp o.xn vss vss      MCPS o.vcp o.xn vss vss
    MCN o.vcn o.vcn vss vss     MT o.tail ibn vss vss       MR1 o.fp ibn o.tail vss
    MR2 o.fn ibn o.tail vss     MBNC ibn o.vcn o.ibnx vss   MBPC ibp o.vcp o.ibpx vdd
} {
    mos ota.$name ota.$name $drain $gate $source $body
}
cap ota.CMA1 ota.CMA1 o.ap o.zp
cap ota.CMA2 ota.CMA2 o.an o.zn
cap ota.CMB1 ota.CMB1 o.bp o.zp
cap ota.CMB2 ota.CMB2 o.bn o.zn
res ota.RZ1 ota.RZ1 o.zp outp
res ota.RZ2 ota.RZ2 o.zn outn
mos ota.MPDY ota.MPDY o.vby o.vby vdd vdd
cap ota.CDCP ota.CDCP o.vcp vdd
cap ota.CDFN ota.CDFN o.vfn vss

# Generator parameters of a table entry. NAME/K is finger K of a device
# drawn one finger at a time.
proc params {name} {
    global devices size
    set finger [regexp {/\d+$} $name]
    regsub {/\d+$} $name {} name
    lassign [dict get $devices $name] kind key
    if {$kind eq "mos"} {
        lassign $size($key) model width length fingers
        if {$finger} {
            set width [expr {double($width) / $fingers}]
            set fingers 1
        }
        return [list sky130_fd_pr__$model [draw::mos_params $width $length $fingers]]
    }
    if {$kind eq "res"} {
        lassign $size($key) model length
        return [list sky130_fd_pr__$model [list l $length]]
    }
    lassign $size($key) width length
    return [list sky130_fd_pr__cap_mim_m3_1 [list w $width l $length]]
}

# Outline of a table entry relative to its centre
proc outline {name} {
    lassign [params $name] model generator
    return [dict get [draw::probe $model $generator] outline]
}

# Mirror partners. A device or net of one half maps onto its partner in the
# other half, and anything not listed is shared and maps onto itself. The
# phases r and s are drawn as partners, because each reaches one half only.
set partners [dict create]
foreach {first second} {
    sc.r sc.s  sc.azn sc.azp  sc.fnv sc.fpv  sc.fno sc.fpo
    cmfb.pbv cmfb.nbv  cmfb.ptr cmfb.ntr  cmfb.pbo cmfb.nbo  cmfb.ptc cmfb.ntc
    cmfb.C1 cmfb.C2  cmfb.C3 cmfb.C4
    ota.M1 ota.M2  ota.MPS1 ota.MPS2  ota.MPS3 ota.MPS4  ota.MPC1 ota.MPC2
    ota.MFP1 ota.MFP2  ota.MFN1 ota.MFN2  ota.MNC1 ota.MNC2  ota.MNS1 ota.MNS2
    ota.MR1 ota.MR2  ota.MON1 ota.MON2  ota.MOP1 ota.MOP2
    ota.CMA1 ota.CMA2  ota.CMB1 ota.CMB2  ota.RZ1 ota.RZ2  ota.CDCP ota.CDFN
    lr ls  fn fp  inn inp  outp outn  rpt rnt  rpb rnb  r s
    o.fp o.fn  o.ap o.an  o.bp o.bn  o.snp o.snn  o.zp o.zn
} {
    dict set partners $first $second
    dict set partners $second $first
}
foreach unit {1 2 3 4} {
    foreach {first second} {R S FN FP} {
        dict set partners sc.$first$unit sc.$second$unit
        dict set partners sc.$second$unit sc.$first$unit
    }
}

# Partner of a device, a finger (NAME/K), a gate's member (NAME.M1) or a
# gate's inverted enable (NAME.enb)
proc partner {name} {
    global partners
    if {[regexp {^(.*)(/\d+|\.M\d|\.enb)$} $name -> base suffix]} {
        return [partner $base]$suffix
    }
    if {[dict exists $partners $name]} {
        return [dict get $partners $name]
    }
    return $name
}

# Lay entries out from zero, with half the gap on each side of a device so
# that a reversed list mirrors exactly. Entries are device names, "flipped
# NAME" (mirrored left to right), "gap WIDTH" or "spine NET" (a spine
# column 0.4 wide). Returns the width and a list of {device NAME X FLIP}
# and {spine NET X 0}.
proc lay_out {entries gap} {
    set x 0.0
    set items {}
    foreach entry $entries {
        switch [lindex $entry 0] {
            gap {
                set x [expr {$x + [lindex $entry 1]}]
            }
            spine {
                lappend items [list spine [lindex $entry 1] [expr {$x + 0.2}] 0]
                set x [expr {$x + 0.4}]
            }
            default {
                set flip 0
                if {[lindex $entry 0] eq "flipped"} {
                    set flip 1
                    set entry [lindex $entry 1]
                }
                lassign [outline $entry] left bottom right top
                if {$flip} {
                    lassign [list [expr {-$right}] [expr {-$left}]] left right
                }
                set centre [expr {$x + $gap / 2.0 - $left}]
                lappend items [list device $entry $centre $flip]
                set x [expr {$centre + $right + $gap / 2.0}]
            }
        }
    }
    return [list $x $items]
}

# Width of a row's entries
proc row_width {entries gap} {
    return [lindex [lay_out $entries $gap] 0]
}

# Move laid-out items by an offset
proc shift_items {items offset} {
    lmap item $items {
        lassign $item kind name x flip
        list $kind $name [expr {$x + $offset}] $flip
    }
}

# Place one row about the axis: LEFT from the outside in, its mirror on the
# right with every device flipped and replaced by its partner, CENTRE on the
# axis (at least WIDTH wide), and shared devices outside the mirrored part
# (OUTER, a list of the left and the right list). Returns the items, each
# {device NAME X FLIP} or {spine NET X 0}.
proc mirrored {axis gap left {centre {}} {width 0} {outer {{} {}}}} {
    lassign [lay_out $left $gap] left_width left_items
    lassign [lay_out $centre $gap] centre_width centre_items
    set centre_width [expr {max($centre_width, $width)}]
    set half [expr {$centre_width / 2.0}]
    set start [expr {$axis - $half - $left_width}]
    set pad [expr {($centre_width - [lindex [lay_out $centre $gap] 0]) / 2.0}]

    set items [shift_items $left_items $start]
    lappend items {*}[shift_items $centre_items [expr {$axis - $half + $pad}]]
    foreach item [lreverse $left_items] {
        lassign $item kind name x flip
        set x [expr {2.0 * $axis - ($x + $start)}]
        lappend items [list $kind [partner $name] $x [expr {!$flip}]]
    }

    # Place the shared devices outside the mirrored part
    lassign $outer outer_left outer_right
    lassign [lay_out $outer_left $gap] outer_width outer_items
    lappend items {*}[shift_items $outer_items [expr {$start - $outer_width}]]
    lassign [lay_out $outer_right $gap] outer_width outer_items
    lappend items {*}[shift_items $outer_items [expr {2.0 * $axis - $start}]]
    return $items
}

# Place a plain list of shared devices centred on the axis
proc centred {axis gap entries} {
    lassign [lay_out $entries $gap] width items
    shift_items $items [expr {$axis - $width / 2.0}]
}

# Draw one row of placed items on a common lower edge, with a channel below
# and above it. The track lists of both channels run outward from the row.
# Returns the lower edge of the next row.
proc row {name y items down up {margin 0.6}} {
    global devices joined
    set down [geometry::merge_tracks $down $joined]
    set up [geometry::merge_tracks $up $joined]
    set y_row [expr {$y + [draw::channel_height [llength $down] $margin]}]
    draw::channel $name.down $y [lreverse $down] $margin
    set height 0
    foreach item $items {
        lassign $item kind device x flip
        if {$kind eq "spine"} {
            draw::spine $device $x
            continue
        }
        lassign [outline $device] left bottom right top
        set centre_y [expr {$y_row - $bottom}]
        lassign [params $device] model generator
        set entry [dict get $devices [regsub {/\d+$} $device {}]]
        set nets [lindex $entry 2]
        switch [lindex $entry 0] {
            mos {
                draw::mos $model $generator $x $centre_y $nets $name.up $name.down $flip
            }
            res {
                draw::res $model $generator $x $centre_y $nets $name.up $name.down $flip
            }
            default {
                draw::mim $generator $x $centre_y $nets $name.up $name.down $flip
            }
        }
        if {$flip} {
            lassign [list [expr {-$right}] [expr {-$left}]] left right
        }
        set ::left_edge [expr {min($::left_edge, $x + $left)}]
        set ::right_edge [expr {max($::right_edge, $x + $right)}]
        set height [expr {max($height, $top - $bottom)}]
    }
    set y_up [expr {$y_row + $height}]
    return [draw::channel $name.up $y_up $up $margin]
}

# Fingers for the left half of a mirrored row from two devices of N
# fingers each, N in all, A B B A A B ... The mirror completes the pattern
# with the partners' fingers, so the pair stays interdigitated across the
# axis.
proc interleave_half {first second} {
    global devices size
    set count [lindex $size([lindex [dict get $devices $first] 1]) 3]
    set entries {}
    set index [dict create $first 0 $second 0]
    for {set position 0} {$position < $count} {incr position} {
        set device [expr {($position % 4 == 0 || $position % 4 == 3) ? $first : $second}]
        lappend entries $device/[dict get $index $device]
        dict incr index $device
    }
    return $entries
}

# Fingers of two shared devices interleaved in pairs, A B B A A B B A
proc interleave {first second} {
    global devices size
    set fingers [lindex $size([lindex [dict get $devices $first] 1]) 3]
    set entries {}
    for {set finger 0} {$finger < $fingers} {incr finger 2} {
        lappend entries $first/$finger $second/$finger
        if {$finger + 1 < $fingers} {
            lappend entries $second/[expr {$finger + 1}] $first/[expr {$finger + 1}]
        }
    }
    return $entries
}

# Transistors of transmission gates in slots of equal width, as n-row and
# p-row entries. The p-row keeps each slot's well apart from the next.
proc gate_slots {names {slot 6.0}} {
    set n {}
    set p {}
    foreach name $names {
        set n_entries [list $name.M1 $name.M4 [list spine $name.enb]]
        set p_entries [list $name.M2 $name.M3]
        set n_width [row_width $n_entries 0.3]
        set p_width [row_width $p_entries 0.0]
        if {max($n_width, $p_width) > $slot} {
            error "gate $name is wider than its slot"
        }
        lappend n {*}$n_entries [list gap [expr {$slot - $n_width}]]
        lappend p {*}$p_entries [list gap [expr {$slot - $p_width}]]
    }
    return [list $n $p]
}

# Start the cell that holds the placed devices
load sawcol_placed_$part
set draw::top sawcol_placed_$part
set draw::probe_dir [file join $out_dir probe_$part]

# Capacitor array, mirrored about the axis and ringed by dummies. The
# columns hold C_R, C_FN, C_FP and C_S from left to right, so no unit of C_R
# sits beside one of C_S, and every plate trunk shares its track with its
# partner's. The units of C_R are flipped, so that neither C_R's nor C_FN's
# bottom plate faces a top plate of inn, which would add to one of the two
# and move the gain. Each active row has its top plates below and bottom
# plates above. A vcm shield keeps the plate trunks off the next row's plates.
# The AZ delay capacitor sits below the ring, away from INN and INP.
# Trunks keep 1.34 um from the capacitors (capm.11).
proc cap_array {axis y} {
    set y [row delay $y [centred $axis 1.6 {sc.C17}] {az_b} {vss} 1.6]
    set y [row array0 $y [mirrored $axis 1.6 {dummy dummy dummy}] {} {vss} 1.6]
    set pattern {
        {R1 FN1}
        {R2 FN2}
        {R3 FN3}
        {R4 FN4}
    }
    set index 1
    foreach units $pattern {
        set left {dummy}
        foreach unit $units {
            if {[string match R* $unit]} {
                lappend left [list flipped sc.$unit]
            } else {
                lappend left sc.$unit
            }
        }
        set y [row array$index $y [mirrored $axis 1.6 $left] {{inn inp}} {{lr ls} vss {fn fp} =vcm} 1.6]
        incr index
    }
    return [row array5 $y [mirrored $axis 1.6 {dummy dummy dummy}] {} {vss} 1.6]
}

# Switch rows of the switch-capacitor network, mirrored about the axis with
# the shared Y gate and the AZ delay on it. The outputs keep to tracks
# between nets that run the whole width or mirror across it. The column
# keeps away from r and s, whose edges would reach the samples through it,
# and lr away from the column, which moves while C_R holds its sample, and
# above the r and s tracks, so that no gate column of R climbs past it. The
# inverter outputs take each row's nearest track.
proc sc_switches {axis y} {
    lassign [gate_slots {sc.fno sc.azn sc.fnv sc.r}] n p
    lassign [gate_slots {sc.y}] n_centre p_centre
    lappend n_centre sc.M2 sc.M4
    lappend p_centre sc.M1 sc.M3
    set width [expr {max([row_width $n_centre 0.3], [row_width $p_centre 0.0])}]
    set enb [lmap name {sc.fno sc.azn sc.fnv sc.r sc.y sc.s sc.fpv sc.azp sc.fpo} {string cat $name .enb}]
    set y [row sc_n $y [mirrored $axis 0.3 $n $n_centre $width] \
        {{lr ls} vss {fn fp} vdd {inn inp}} \
        [list $enb vdd col y {r s} az az_late az_b lr vss {outp outn} vcm]]
    return [row sc_p $y [mirrored $axis 0.0 $p $p_centre $width] \
        {ls vdd {outp outn} vcm col} \
        [list $enb {lr ls} {inn inp} {fn fp} {r s} y az az_late az_b]]
}

# Common-mode feedback: sense and refresh capacitors mirrored about the
# axis, then the switch rows in the same mirrored order. The refresh
# capacitors hold the common mode between C2 pulses, so a vss shield keeps
# their top plates' trunks off az_b below the capacitors and off the
# inverter outputs, c1 and c2 above the p row.
proc cmfb {axis y} {
    set y [row cmfb_caps $y [mirrored $axis 2.0 {cmfb.C3 cmfb.C1}] \
        {cmc {rpt rnt} =vss} {{rpb rnb} vss {outp outn}} 1.6]
    lassign [gate_slots {cmfb.pbv cmfb.ptr cmfb.pbo cmfb.ptc}] n p
    set enb [lmap name {cmfb.pbv cmfb.ptr cmfb.pbo cmfb.ptc cmfb.ntc cmfb.nbo cmfb.ntr cmfb.nbv} {string cat $name .enb}]
    set y [row cmfb_n [expr {$y + 1.0}] [mirrored $axis 0.3 $n] \
        {vss {rpb rnb} {rpt rnt}} \
        [list $enb c1 c2 vcm cmref vss {outp outn} cmc]]
    return [row cmfb_p $y [mirrored $axis 0.0 $p] \
        {vdd vcm cmref {outp outn} vss cmc} \
        [list {rpb rnb} {rpt rnt} =vss $enb c1 c2]]
}

# OTA rows about the axis. The halves mirror, with the output devices'
# replicas and the bias devices of their row between the two output
# devices, the input pair and the folding sources interdigitated across the
# axis, and the other shared bias devices at the ends or in a row of their
# own above the folding sources. The local spines
# mirror too, so a pair of nets on opposite halves (o.fp and o.fn) can
# share a track.
proc ota {axis y} {
    set local {o.zp o.fp o.ap o.bp o.snp o.vfp o.xp o.vcp o.vbc o.vcn o.tail o.ibpx
        o.ibnx o.vby o.xn o.vfn o.snn o.bn o.an o.fn o.zn}
    set x [expr {$axis - ([llength $local] - 1) / 2.0}]
    foreach net $local {
        draw::spine $net $x
        set x [expr {$x + 1.0}]
    }
    set spines_width [expr {[llength $local] + 3.0}]

    set y [row ota_n3b [expr {$y + 1.0}] \
        [centred $axis 0.3 [concat ota.MBN ota.MCT [interleave ota.MCX ota.MCY] ota.MCN]] \
        {vss o.ctail} {o.ibnx ibn vss o.vbc cmc cmref o.vby o.vcn}]
    set y [row ota_n3a [expr {$y + 1.0}] \
        [mirrored $axis 0.3 {ota.MNC1 ota.MNS1} {ota.MT}] \
        {vss {o.snp o.snn}} {{o.bp o.bn} o.vcn {o.snp o.snn} ibn o.tail}]
    set y [row ota_n2 [expr {$y + 1.0}] \
        [mirrored $axis 0.3 [interleave_half ota.M1 ota.M2]] \
        {vss o.tail} {o.fp inn inp o.fn}]
    set y [row ota_n1 [expr {$y + 1.0}] \
        [mirrored $axis 0.3 {ota.MR1 ota.MFN1 ota.MON1} {ota.MAN2 ota.MAS ota.MBNC ota.MCPS ota.MAN1}] \
        {vss o.xn o.tail {o.bp o.bn} o.ibnx} \
        {o.xn o.vfn {o.fp o.fn} ibn {o.ap o.an} {outp outn} {o.bp o.bn} o.vfp o.vcp o.vcn}]
    set y [row ota_p2 [expr {$y + 1.0}] \
        [mirrored $axis 0.0 {ota.MPC1 ota.MFP1 ota.MOP1} {ota.MAP2 ota.MAP1} 0 {{} {ota.MBPC}}] \
        {vdd {o.fp o.fn} {o.ap o.an} o.xp o.ibpx} \
        {o.vcp {o.ap o.an} {outp outn} {o.bp o.bn} o.vfp o.xp ibp}]
    set sources [concat [interleave_half ota.MPS3 ota.MPS4] [interleave_half ota.MPS1 ota.MPS2]]
    set y [row ota_p1 [expr {$y + 1.0}] [mirrored $axis 0.0 $sources] \
        {vdd} {o.fp o.fn ibp o.vbc}]
    set y [row ota_p0 [expr {$y + 1.0}] \
        [centred $axis 0.0 {ota.MBP ota.MPD ota.MPDY ota.MANS ota.MCP ota.MCNS}] \
        {vdd} {ibp o.vbc o.vby o.ibpx o.vfn o.vcp o.vcn}]

    # Put the compensation, nulling and bias parts on top, clear of the spines
    set centre [list [list gap $spines_width]]
    set y [row ota_cma [expr {$y + 1.0}] [mirrored $axis 2.0 {ota.CMA1} $centre] \
        {{o.ap o.an}} {{o.zp o.zn}} 1.6]
    set y [row ota_cmb [expr {$y + 1.0}] [mirrored $axis 2.0 {ota.CMB1} $centre] \
        {{o.bp o.bn}} {{o.zp o.zn}} 1.6]
    return [row ota_caps [expr {$y + 1.0}] [mirrored $axis 2.0 {ota.CDCP ota.RZ1} $centre] \
        {{o.vcp o.vfn} vdd {outp outn}} {{o.zp o.zn} vdd vss} 1.6]
}

# Spines of a band from the rows outward, left of the rows and mirrored on
# the right. A shared net has a spine on each side.
proc bands {axis x nets} {
    foreach net $nets {
        set used 0
        dict for {channel info} $draw::channels {
            if {[dict exists $info nets $net] || [dict exists $info nets [partner $net]]} {
                set used 1
            }
        }
        if {$used} {
            draw::spine $net $x
            draw::spine [partner $net] [expr {2.0 * $axis - $x}]
            set x [expr {$x - 1.0}]
        }
    }
}

# Draw the chosen part and write it; any error stops Magic with status 1
proc main {part out_dir} {
    global ports left_edge right_edge

    # List each part's ports in its subcircuit's order
    set ports(sc) {vdd vss col vcm inp inn outp outn r s y az}
    set ports(cmfb) {vdd vss outp outn vcm cmref cmc c1 c2}
    set ports(ota) {vdd vss inp inn outp outn cmc cmref ibn ibp}
    set ports(core) {vdd vss col vcm outp outn r s y az c1 c2 ibn ibp}

    # Run the nets shared by both halves across every channel they use
    set draw::shared {vdd vss vcm cmref col y az az_b az_late c1 c2 cmc ibn ibp}

    # Place the rows from the bottom up
    puts "drawing $part"
    set axis 70.0
    set left_edge 1e9
    set right_edge -1e9
    set y 0
    if {$part in {sc core}} {
        set y [cap_array $axis $y]
        set y [sc_switches $axis [expr {$y + 2.0}]]
    }
    if {$part in {cmfb core}} {
        set y [cmfb $axis [expr {$y + 2.0}]]
    }
    if {$part in {ota core}} {
        set y [ota $axis [expr {$y + 2.0}]]
    }

    # Route. Every net that leaves its rows climbs a spine in the bands left
    # and right of every row, which mirror about the axis. The plates of
    # C_R and C_FN keep to nets that are still while the samples are held,
    # and the inputs' spines keep off both, so that neither capacitor gains
    # wiring to inn or inp that the other lacks.
    puts "routing"
    set edge [expr {min($left_edge, 2.0 * $axis - $right_edge) - 2.0}]
    bands $axis $edge {lr y fn vss inn vcm cmc rpt rpb outp vdd az_late az c1 c2 col az_b r
        ibn ibp cmref}
    draw::route

    # Label the ports
    set index 1
    foreach net $ports($part) {
        draw::port $net $index
        incr index
    }

    # Flatten the devices into one cell and write it
    set cell sawcol_$part
    if {$part eq "core"} {
        set cell sawcol_core
    }
    select top cell
    flatten $cell
    load $cell
    cd $out_dir
    save $cell
    gds write $cell.gds
    puts "wrote [file join $out_dir $cell.gds]"
}

if {[catch {main $part $out_dir} message]} {
    puts stderr "error: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
