# Layout geometry tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout geometry.tcl]

# A one-finger nfet in the generator's form, trimmed to the layers read
set nfet_text {magic
tech sky130A
magscale 1 2
<< ndiffc >>
rect -61 -219 -27 157
<< locali >>
rect -175 309 -79 343
rect 79 309 175 343
rect -175 -343 -79 -309
<< viali >>
rect -17 207 17 241
rect -61 -219 -27 157
rect 27 -219 61 157
<< end >>
}

# A 4 um MIM capacitor in the generator's form, trimmed likewise
set mim_text {magic
tech sky130A
magscale 1 2
<< metal3 >>
rect -546 -400 546 400
<< via3 >>
rect 462 -372 526 372
<< mimcapcontact >>
rect -466 -320 374 320
<< metal4 >>
rect -467 -321 375 321
rect 446 -388 542 388
<< end >>
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# grid and parsing
test snap-grid {coordinates land on the 5 nm grid} -body {
    list [geometry::snap 1.2374] [geometry::snap -0.0026] [geometry::snap 3]
} -result {1.235 -0.005 3.000}

test parse-scale {magscale 1 2 gives 5 nm units} -body {
    lindex [dict get [geometry::parse_mag $nfet_text] viali] 0
} -result {-0.085 1.035 0.085 1.205}

test parse-layers {rectangles are grouped by layer} -body {
    set layers [geometry::parse_mag $nfet_text]
    list [llength [dict get $layers locali]] [llength [dict get $layers viali]] [dict exists $layers poly]
} -result {3 3 0}

test parse-orphan {a rectangle before any layer is an error} -body {
    geometry::parse_mag "magic\nrect 0 0 1 1\n"
} -returnCodes error -match glob -result {rect outside a layer section*}

# device shapes
test mos-strips {strips are sorted left to right, drain first} -body {
    set shape [geometry::mos_shape [geometry::parse_mag $nfet_text]]
    lmap strip [dict get $shape diffusion] {format %.3f [lindex $strip 0]}
} -result {-0.220 0.220}

test mos-strip-ends {strip ends include the metal1 enclosure} -body {
    set shape [geometry::mos_shape [geometry::parse_mag $nfet_text]]
    lassign [lindex [dict get $shape diffusion] 0] x bottom top
    list [near $bottom -1.155] [near $top 0.845]
} -result {1 1}

test mos-gate {the gate contact is above the strips} -body {
    set shape [geometry::mos_shape [geometry::parse_mag $nfet_text]]
    list [near [dict get $shape gate_y] 1.12] [near [dict get $shape gate_left] -0.145] \
        [near [dict get $shape gate_right] 0.145]
} -result {1 1 1}

test mos-ring {the ring is the outline where there is no well} -body {
    set shape [geometry::mos_shape [geometry::parse_mag $nfet_text]]
    list [dict get $shape ring] [expr {[dict get $shape ring] eq [dict get $shape outline]}]
} -result {{-0.875 -1.715 0.875 1.715} 1}

test mos-missing {a device without contacts is refused} -body {
    geometry::mos_shape [dict create locali {{0 0 1 1}}]
} -returnCodes error -match glob -result {generated device has no viali}

test mim-shape {top plate and bottom-plate strip} -body {
    set shape [geometry::mim_shape [geometry::parse_mag $mim_text]]
    list [dict get $shape top] [dict get $shape strip]
} -result {{-2.33 -1.6 1.87 1.6} {2.23 -1.94 2.71 1.94}}

# columns and tracks
test gate-column-short {a short one-finger device moves the gate column right} -body {
    geometry::gate_column {{-0.22 -1 1} {0.22 -1 1}}
} -result 0.380

test gate-column-long {a long device takes the source column} -body {
    geometry::gate_column {{-0.5 -1 1} {0.5 -1 1} {1.5 -1 1}}
} -result 0.500

test gate-column-crowded {a drain too close on the right is an error} -body {
    geometry::gate_column {{-0.22 -1 1} {0.22 -1 1} {0.66 -1 1}}
} -returnCodes error -match glob -result {gate column*too close*}

# A 1 um poly resistor in the generator's form, trimmed likewise
set res_text {magic
tech sky130A
magscale 1 2
<< pwell >>
rect -235 -582 235 582
<< locali >>
rect -199 512 199 546
rect -199 -546 199 -512
<< viali >>
rect -53 1 53 398
rect -53 -398 53 -1
<< end >>
}

test res-shape {terminal centres and the well outline of a resistor} -body {
    set shape [geometry::res_shape [geometry::parse_mag $res_text]]
    list [dict get $shape lower] [dict get $shape upper] [dict get $shape outline]
} -result {-0.995 0.995 {-1.175 -2.91 1.175 2.91}}

test clashes-none {columns of one net may touch} -body {
    geometry::column_clashes {{a 0.0} {a 0.2} {b 1.0}}
} -result {}

test clashes-found {columns of two nets closer than the clearance} -body {
    geometry::column_clashes {{a 0.0} {b 0.5} {c 2.0}}
} -result {{a 0.0 b 0.5}}

test trunk-span {a trunk covers its points and the pad margin} -body {
    geometry::trunk_span {3.0 1.0 2.0}
} -result {0.750 3.250}

test trunk-short {a trunk of one point keeps the least metal3 area} -body {
    geometry::trunk_span {2.0}
} -result {1.600 2.400}

test spines-inside {a trunk meets every spine within its points' span} -body {
    geometry::spines_met {1.0 9.0} {0.0 4.0 8.0 12.0}
} -result {4.0 8.0}

test spines-nearest {a trunk with no spine in its span meets the nearest} -body {
    geometry::spines_met {5.0 6.0} {0.0 8.0}
} -result 8.0

test trunk-empty {a trunk needs a connection} -body {
    geometry::trunk_span {}
} -returnCodes error -result {trunk with no connection}

test track-apart {spans apart by the clearance share a track} -body {
    geometry::track_overlaps {{a 0 1} {b 1.6 3} {c 4 5}}
} -result {}

test track-nested {a long span overlapping a later one is found} -body {
    geometry::track_overlaps {{a 0 10} {b 2 3} {c 5 6}}
} -result {{a b} {a c}}

# joined nets
test rename-nets {only the named nets are renamed} -body {
    geometry::rename_nets {cmref vss cmc} {cmref vcm}
} -result {vcm vss cmc}

test merge-tracks-join {a net joined onto a placed one loses its track} -body {
    geometry::merge_tracks {vcm cmref {outp outn} c1} {cmref vcm}
} -result {vcm {outp outn} c1}

test merge-tracks-first {the first place of a joined net is kept} -body {
    geometry::merge_tracks {{rpt cmref} vcm outp} {cmref vcm}
} -result {{rpt vcm} outp}

test merge-tracks-none {with nothing joined the tracks are unchanged} -body {
    geometry::merge_tracks {vss {o.snp o.snn} ibn} {}
} -result {vss {o.snp o.snn} ibn}

cleanupTests
