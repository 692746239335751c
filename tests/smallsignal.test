# Loop and noise bench script tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches smallsignal.tcl]
set cases [file join $root tests cases smallsignal]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Negate the return ratio of a table
proc inverted {rows} {
    lmap row $rows {
        lassign $row frequency real imaginary
        list $frequency [expr {-$real}] [expr {-$imaginary}]
    }
}

# Scale the return ratio of a table
proc scaled {rows factor} {
    lmap row $rows {
        lassign $row frequency real imaginary
        list $frequency [expr {$factor * $real}] [expr {$factor * $imaginary}]
    }
}

# Phase margin of a two-pole loop: T0 1000, poles at 1 kHz and 1 MHz, so
# the exact crossover is 786.15 kHz and the margin 51.90 deg
test loop-known-crossover {crossover of the two-pole loop} -body {
    set result [smallsignal::loop_margin [smallsignal::read_table [file join $cases loop_two_pole.dat] 3]]
    near [dict get $result crossover_hz] 786151.0 2000.0
} -result 1

test loop-known-margin {margin of the two-pole loop} -body {
    set result [smallsignal::loop_margin [smallsignal::read_table [file join $cases loop_two_pole.dat] 3]]
    near [dict get $result margin_deg] 51.900 0.1
} -result 1

test loop-low-gain {low-frequency gain is reported} -body {
    set result [smallsignal::loop_margin [smallsignal::read_table [file join $cases loop_two_pole.dat] 3]]
    near [dict get $result low_gain] 1000.0 0.1
} -result 1

test loop-twice-gain {twice the gain moves the crossover and margin} -body {
    set rows [smallsignal::read_table [file join $cases loop_two_pole.dat] 3]
    set result [smallsignal::loop_margin [scaled $rows 2.0]]
    list [expr {[dict get $result crossover_hz] > 1.2e6}] [expr {[dict get $result margin_deg] < 40.0}]
} -result {1 1}

test loop-order {rows in reverse order give the same margin} -body {
    set rows [smallsignal::read_table [file join $cases loop_two_pole.dat] 3]
    set forward [smallsignal::loop_margin $rows]
    set reverse [smallsignal::loop_margin [lreverse $rows]]
    near [dict get $forward margin_deg] [dict get $reverse margin_deg] 1e-9
} -result 1

test loop-sign {a return ratio of the wrong sign fails} -body {
    smallsignal::loop_margin [inverted [smallsignal::read_table [file join $cases loop_two_pole.dat] 3]]
} -returnCodes error -match glob -result "*feedback is not negative*"

test loop-below-one {a loop with no gain fails} -body {
    smallsignal::loop_margin [scaled [smallsignal::read_table [file join $cases loop_two_pole.dat] 3] 1e-4]
} -returnCodes error -match glob -result "*below one*"

test loop-no-crossing {a sweep that ends above unity gain fails} -body {
    set rows [smallsignal::read_table [file join $cases loop_two_pole.dat] 3]
    smallsignal::loop_margin [lrange $rows 0 200]
} -returnCodes error -match glob -result "*never falls through one*"

# Worse of the two states
test worse-az-first {AZ then Y} -body {
    smallsignal::worse_margin {az 62.5 y 71.0}
} -result {az 62.5}

test worse-y-first {Y then AZ} -body {
    smallsignal::worse_margin {y 71.0 az 62.5}
} -result {az 62.5}

test worse-y-lower {Y the lower, in either order} -body {
    list [smallsignal::worse_margin {az 80.0 y 58.0}] [smallsignal::worse_margin {y 58.0 az 80.0}]
} -result {{y 58.0} {y 58.0}}

test worse-none {no states fail} -body {
    smallsignal::worse_margin {}
} -returnCodes error -result "no margins to compare"

# Pass-one records
test held-good {a full record reads every node} -body {
    set held [smallsignal::read_held [file join $cases held_good.dat]]
    list [dict size $held] [dict get $held cmc] [dict get $held s]
} -result {31 1.03478 1.8}

test held-missing {a record without cmc fails} -body {
    smallsignal::read_held [file join $cases held_missing.dat]
} -returnCodes error -result "no 'cmc' record"

test held-garbled {a value that is not a number fails} -body {
    smallsignal::read_held [file join $cases held_garbled.dat]
} -returnCodes error -match glob -result "*'0.87521x' is not a number"

test held-truncated {a record cut short fails} -body {
    smallsignal::read_held [file join $cases held_truncated.dat]
} -returnCodes error -match glob -result "no '*' record"

test held-absent {no record file fails} -body {
    smallsignal::read_held [file join $cases held_absent.dat]
} -returnCodes error -match glob -result "*is missing"

test held-parameters {held values become parameters, Y adds its holds} -body {
    set held [smallsignal::read_held [file join $cases held_good.dat]]
    set az [smallsignal::hold_text $held az]
    set y [smallsignal::hold_text $held y]
    list [regexp -line {^\.param hold_cmc=1.03478$} $az] [string match *hold_nodes_y* $az] [string match *hold_nodes_y* $y]
} -result {1 0 1}

test held-nodeset {the operating point starts from the held values} -body {
    set held [smallsignal::read_held [file join $cases held_good.dat]]
    set text [smallsignal::hold_text $held az]
    list [regexp -line {^\.nodeset .*v\(xcolumn\.xcore\.cmc\)=1\.03478 } $text] [regexp {v\(xcolumn\.xcore\.xota\.vcn\)=} $text] [regexp {v\(xpixel\.fd\)=} $text]
} -result {1 1 1}

test held-unknown-node {a held node with no place in the column fails} -body {
    smallsignal::node_path tail
} -returnCodes error -result "no path for held node tail"

# Ripple over the window before a state
proc window_records {lines} {
    measure::read_records [makeFile [join $lines \n] window_case.dat]
}

test window-known {ripple and drift of one node} -body {
    set ripples [smallsignal::window_ripples [window_records {"window.cmc 0.80 0.81 0.77 0.84"}] cmc]
    lassign [lindex $ripples 0] node ripple drift
    list $node [near $ripple 50.0 1e-9] [near $drift 20.0 1e-9]
} -result {cmc 1 1}

test window-drift {a steady drift has no ripple} -body {
    set ripples [smallsignal::window_ripples [window_records {"window.col 0.4975 0.4925 0.49 0.50"}] col]
    lassign [lindex $ripples 0] node ripple drift
    list [near $ripple 0.0 1e-9] [near $drift -10.0 1e-9]
} -result {1 1}

test window-settling {a settling tail gives no negative ripple} -body {
    set ripples [smallsignal::window_ripples [window_records {"window.fp 0.8010 0.8000 0.8000 0.8012"}] fp]
    lindex $ripples 0 1
} -result 0.0

test window-worst-first {the worst node comes first, in either order} -body {
    set quiet "window.outp 0.850 0.850 0.8499 0.8501"
    set ringing "window.cmc 0.671 0.672 0.645 0.699"
    set forward [smallsignal::window_ripples [window_records [list $quiet $ringing]] {outp cmc}]
    set reverse [smallsignal::window_ripples [window_records [list $ringing $quiet]] {cmc outp}]
    list [lindex $forward 0 0] [lindex $reverse 0 0] [near [lindex $forward 0 1] 52.0 1e-9] [near [lindex $forward 1 1] 0.2 1e-9]
} -result {cmc cmc 1 1}

test window-ringing {the AZ state of a ringing slow-mode run at tt} -body {
    set path [file join $cases held_ringing.dat]
    set held [smallsignal::read_held $path]
    set ripples [smallsignal::window_ripples [measure::read_records $path] $smallsignal::checked_nodes]
    lassign [lindex $ripples 0] node ripple drift
    list [dict size $held] $node [near $ripple 32.489 0.001] [near $drift 2.686 0.001] [expr {[lindex $ripples end 1] < 0.01}]
} -result {31 inn 1 1 1}

test window-missing {a node without a window fails} -body {
    smallsignal::window_ripples [window_records {"window.outp 0.85 0.85 0.85 0.85"}] {outp outn}
} -returnCodes error -result "no 'window.outn' record"

test window-short {a window with three values fails} -body {
    smallsignal::window_ripples [window_records {"window.outp 0.85 0.85 0.85"}] outp
} -returnCodes error -result "'window.outp' record has 3 values, expected 4"

test window-inconsistent {means outside the range fail, as does a lowest value above the highest} -body {
    set outside [catch {smallsignal::window_ripples [window_records {"window.inp 0.87 0.85 0.84 0.86"}] inp} first]
    set inverted [catch {smallsignal::window_ripples [window_records {"window.inp 0.85 0.85 0.86 0.84"}] inp} second]
    list $outside $first $inverted $second
} -result {1 {window of inp has a mean outside its lowest and highest values} 1 {window of inp has a mean outside its lowest and highest values}}

test window-garbled {a window value that is not a number fails} -body {
    window_records {"window.inp 0.85 0.85x 0.84 0.86"}
} -returnCodes error -match glob -result "*'0.85x' is not a number"

test window-twice {a node with two windows fails} -body {
    smallsignal::window_ripples [window_records {"window.inp 0.85 0.85 0.84 0.86" "window.inp 0.85 0.85 0.84 0.86"}] inp
} -returnCodes error -result "window of inp is recorded 2 times"

# Operating point against the transient
proc op_values {name} {
    set values {}
    dict for {node rows} [measure::read_records [file join $::cases $name]] {
        dict set values $node [lindex $rows 0 0]
    }
    return $values
}

test op-good {a matching operating point has no misses} -body {
    set held [smallsignal::read_held [file join $cases held_good.dat]]
    measure::operating_point_misses [smallsignal::operating_pairs $held [op_values op_good.dat] az] 2.0
} -result {}

test op-miss {cmc 3 mV off is a miss} -body {
    set held [smallsignal::read_held [file join $cases held_good.dat]]
    set misses [measure::operating_point_misses [smallsignal::operating_pairs $held [op_values op_miss.dat] az] 2.0]
    list [llength $misses] [lindex $misses 0 0] [near [lindex $misses 0 1] 3.07 0.01]
} -result {1 az_cmc 1}

test op-missing-node {an operating point without a node fails} -body {
    set held [smallsignal::read_held [file join $cases held_good.dat]]
    set values [op_values op_good.dat]
    dict unset values inn
    smallsignal::operating_pairs $held $values y
} -returnCodes error -result "y state: no operating point value for inn"

# ngspice logs
test log-clean {a clean log has no errors} -body {
    smallsignal::log_errors [read_case log_clean.log]
} -result {}

test log-time-reversal {time reversal in the co-simulation is an error} -body {
    llength [smallsignal::log_errors [read_case log_time_reversal.log]]
} -result 1

test log-failed-measure {a failed measure is an error} -body {
    llength [smallsignal::log_errors [read_case log_failed_measure.log]]
} -result 2

test log-reused {a co-simulation restarted by a second analysis is an error} -body {
    smallsignal::log_errors [read_case log_reused.log]
} -result {{This VVP simulation has already run and can not be reused}}

test log-timestep {a timestep failure is an error} -body {
    llength [smallsignal::log_errors "doAnalyses: TRAN:  Timestep too small; time = 5.2e-05\nrun simulation(s) aborted"]
} -result 2

# Noise integration
proc white {density f_low f_high} {
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        lappend rows [list [expr {$f_low * ($f_high / $f_low) ** ($k / 200.0)}] $density]
    }
    return $rows
}

test noise-white {10 nV/sqrt(Hz) over 1 MHz is 10 uV} -body {
    near [smallsignal::integrated_uv [white 1e-8 1.0 1e6]] 10.0 0.001
} -result 1

test noise-flicker {a 1/f density integrates to its logarithm} -body {
    set rows {}
    for {set k 0} {$k <= 60} {incr k} {
        set frequency [expr {10.0 ** ($k / 10.0)}]
        lappend rows [list $frequency [expr {1e-6 / sqrt($frequency)}]]
    }
    near [smallsignal::integrated_uv $rows] [expr {sqrt(1e-12 * log(1e6)) * 1e6}] 1e-6
} -result 1

test noise-cds-white {two samples of white noise add as the square root of two} -body {
    near [smallsignal::integrated_uv [white 1e-8 1e-3 1e9] cds 1e-6] [expr {sqrt(2.0) * 10.0 * sqrt(1000.0)}] 0.5
} -result 1

test noise-cds-slow {noise far below 1/dt cancels} -body {
    expr {[smallsignal::integrated_uv [white 1e-8 1.0 100.0] cds 1e-6] < 0.01}
} -result 1

# Weight of noise stored when AZ opens and read at smp's fall
test hold-white {white noise far wider than 1/dt keeps its power} -body {
    set plain [smallsignal::integrated_uv [white 1e-8 1e-3 1e9]]
    set held [smallsignal::integrated_uv [white 1e-8 1e-3 1e9] hold 1e-6]
    near [expr {$held / $plain}] 1.0 0.01
} -result 1

test hold-tone {a tone at 1/(2 dt) doubles its power} -body {
    set dt 5e-6
    set tone [expr {1.0 / (2.0 * $dt)}]
    set rows [list [list [expr {$tone * 0.9999}] 1e-7] [list [expr {$tone * 1.0001}] 1e-7]]
    set plain [smallsignal::integrated_uv $rows]
    set held [smallsignal::integrated_uv $rows hold $dt]
    list [near [smallsignal::hold_weight $tone $tone $dt] 2.0 1e-9] [near [expr {$held / $plain}] [expr {sqrt(2.0)}] 0.001]
} -result {1 1}

test hold-low {far below 1/dt the weight falls as 2 (pi f dt)^2} -body {
    set pi [expr {acos(-1.0)}]
    set weight [smallsignal::hold_weight 1e3 1e3 1e-6]
    near [expr {$weight / (2.0 * ($pi * 1e3 * 1e-6) ** 2)}] 1.0 0.001
} -result 1

test hold-segment {the mean over a segment equals the weight integrated point by point} -body {
    set sum 0.0
    for {set k 0} {$k < 10000} {incr k} {
        set sum [expr {$sum + [smallsignal::hold_weight [expr {1e5 + ($k + 0.5) * 100.0}] 0 2e-6]}]
    }
    set mean [smallsignal::hold_weight 1e5 1.1e6 2e-6]
    near $mean [expr {$sum / 10000.0}] 1e-4
} -result 1

test weight-unknown {an unknown weight fails} -body {
    smallsignal::integrated_uv [white 1e-8 1.0 1e6] sampled 1e-6
} -returnCodes error -result "unknown noise weight sampled"

test weight-no-interval {a weight without an interval fails} -body {
    smallsignal::integrated_uv [white 1e-8 1.0 1e6] hold 0.0
} -returnCodes error -result "noise weight hold needs a positive interval, not 0.0"

# Instants of each term
set instants {t_r_fall 2.5e-6 t_s_fall 8.0e-6 t_az_fall 11.25e-6 t_smp_fall 16.25e-6}

test weights-known {each term takes its own pair of instants} -body {
    set weights [smallsignal::term_weights $instants]
    list [lrange [dict get $weights y_output] 0 1] [near [lindex [dict get $weights y_output] 2] 5e-6 1e-12] \
        [lrange [dict get $weights az_held] 0 1] [near [lindex [dict get $weights column_samples] 2] 5.5e-6 1e-12] \
        [lindex [dict get $weights column_samples] 1]
} -result {{y_output hold} 1 {az_inputs hold} 1 cds}

test weights-order {AZ falling before S fails, as does S before R} -body {
    set early [catch {smallsignal::term_weights [dict replace $instants t_az_fall 7e-6]} first]
    set swapped [catch {smallsignal::term_weights [dict replace $instants t_s_fall 2e-6 t_r_fall 8e-6]} second]
    list $early $first $swapped $second
} -result {1 {AZ does not fall between S's fall and smp's fall} 1 {S falls before R}}

test weights-missing {a missing instant fails} -body {
    smallsignal::term_weights [dict remove $instants t_az_fall]
} -returnCodes error -result "no instant t_az_fall"

test noise-terms {the three terms come from their own spectra} -body {
    set spectra [dict create y_output [white 1e-8 1e-3 1e9] az_inputs [white 2e-8 1e-3 1e9] az_column [white 1e-8 1.0 100.0]]
    set terms [smallsignal::noise_terms $spectra $instants]
    list [near [dict get $terms y_output] [expr {10.0 * sqrt(1000.0)}] 2.0] [near [dict get $terms az_held] [expr {20.0 * sqrt(1000.0)}] 4.0] \
        [expr {[dict get $terms column_samples] < 0.01}]
} -result {1 1 1}

# Device contributions from an ASCII raw file
test raw-good {every vector of a raw file is read} -body {
    set vectors [smallsignal::read_raw [file join $cases noise_raw_good.txt]]
    list [dict size $vectors] [dict get $vectors frequency] [lindex [dict get $vectors onoise_r1] 1]
} -result {8 {1.000000000000000e+00 1.000000000000000e+03 1.000000000000000e+06} 3.000000000000000e-09}

test raw-devices {device totals are kept and their components left out} -body {
    lsort [dict keys [smallsignal::device_spectra [smallsignal::read_raw [file join $cases noise_raw_good.txt]]]]
} -result {core.ota.m1 r1}

test raw-contributions {3 and 4 nV/sqrt(Hz) over 1 MHz give 3 and 4 uV, largest first} -body {
    set ranking [smallsignal::device_contributions [smallsignal::read_raw [file join $cases noise_raw_good.txt]] none 0.0]
    list [lindex $ranking 0 0] [near [lindex $ranking 0 1] 4.0 0.001] [lindex $ranking 1 0] [near [lindex $ranking 1 1] 3.0 0.001]
} -result {core.ota.m1 1 r1 1}

test raw-unbalanced {devices that do not add up to the total fail} -body {
    smallsignal::device_contributions [smallsignal::read_raw [file join $cases noise_raw_unbalanced.txt]] none 0.0
} -returnCodes error -match glob -result "devices add up to 5 uV against a total of 7 uV"

test raw-garbled {a value that is not a number fails} -body {
    smallsignal::read_raw [file join $cases noise_raw_garbled.txt]
} -returnCodes error -match glob -result "*not part of a number"

test raw-truncated {a file cut short fails} -body {
    smallsignal::read_raw [file join $cases noise_raw_truncated.txt]
} -returnCodes error -result "noise_raw_truncated.txt holds 18 values, expected 27"

test raw-missing {a missing file fails} -body {
    smallsignal::read_raw [file join $cases noise_raw_absent.txt]
} -returnCodes error -match glob -result "*is missing"

test label {device names are shortened to their instance path} -body {
    list [smallsignal::device_label onoise.m.xcolumn.xbias.xmpm.msky130_fd_pr__nfet_01v8] \
        [smallsignal::device_label onoise_d.xphotodiode.dsky130_fd_pr__diode_pw2nd_05v5] [smallsignal::device_label onoise_rline]
} -result {bias.mpm photodiode rline}

test label-extracted {a device of the extracted core keeps its number} -body {
    list [smallsignal::device_label onoise.m.xcolumn.xcore.x65.msky130_fd_pr__nfet_01v8_lvt] \
        [smallsignal::device_label onoise.m.xcolumn.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt]
} -result {core.x65 core.ota.m1}

test noise-table-garbled {a spectrum with a word in it fails} -body {
    set path [makeFile "1 1e-8\n10 nan\n" garbled_spectrum.dat]
    smallsignal::read_table $path 2
} -returnCodes error -match glob -result "*'nan' is not a number"

# Deck building
test probed-column {the core of the column is swapped for the probed one} -body {
    set text "xbias vdd vss iref spd_buf col ibn ibp sawcol_bias\nxcore vdd vss col vcm outp outn r_buf s_buf y_buf az_buf c1_buf c2_buf ibn ibp sawcol_core\n"
    smallsignal::probed_column $text
} -match glob -result "*ibn ibp sawcol_core_probe*"

test probed-column-absent {a column without the core fails} -body {
    smallsignal::probed_column "xbias vdd vss iref spd_buf col ibn ibp sawcol_bias\n"
} -returnCodes error -result "expected one xcore instance of sawcol_core, found 0"

test expand-root {an include under the root is read in and the rest kept} -body {
    set folder [makeDirectory expand_root]
    file mkdir [file join $folder benches]
    set channel [open [file join $folder benches part.spice] w]
    puts $channel "vpart a 0 1\n.model m d_cosim sim_args=\[\"\$ROOT/build/x.vvp\"\]"
    close $channel
    set text [smallsignal::expand ".include \$ROOT/benches/part.spice\n.include \"/kit/models.spice\"" $folder]
    list [string match "*vpart a 0 1*" $text] [string match "*$folder/build/x.vvp*" $text] [string match {*.include "/kit/models.spice"*} $text]
} -result {1 1 1}

test expand-missing {a missing include fails} -body {
    smallsignal::expand ".include \$ROOT/benches/none.spice" [makeDirectory expand_missing]
} -returnCodes error -match glob -result "*none.spice is missing"

# The core that a netlist brings, and paths into it
test core-none {a netlist without the core} -body {
    smallsignal::core_kind ".subckt sawcol_bias vdd vss iref spd col ibn ibp\n.ends sawcol_bias\n"
} -result none

test core-schematic {the schematic core has ota, cmfb and sc instances} -body {
    smallsignal::core_kind [read_case core_schematic.spice]
} -result hierarchical

test core-flat {the extracted core is flat} -body {
    smallsignal::core_kind [read_case core_flat.spice]
} -result flat

test core-twice {a netlist with two cores fails} -body {
    smallsignal::core_kind "[read_case core_flat.spice][read_case core_schematic.spice]"
} -returnCodes error -result "the netlist defines sawcol_core twice"

test core-unended {a core without .ends fails} -body {
    smallsignal::core_kind ".subckt sawcol_core vdd vss\nX0 a b c vss sky130_fd_pr__nfet_01v8\n"
} -returnCodes error -result "sawcol_core has no .ends"

test flat-paths {inner paths of the core take underscores, the rest stays} -body {
    smallsignal::flat_paths "save v(xcolumn.xcore.xota.vcn) v(xcolumn.xcore.inp) v(xpixel.fd)\nlh_rpt xcolumn.xcore.xcmfb.rpt hs_rpt 1\nlet value = v(xcolumn.xcore.xsc.\$node)"
} -result "save v(xcolumn.xcore.xota_vcn) v(xcolumn.xcore.inp) v(xpixel.fd)\nlh_rpt xcolumn.xcore.xcmfb_rpt hs_rpt 1\nlet value = v(xcolumn.xcore.xsc_\$node)"

test flat-held-nets {every held node inside the core is a net of the extraction} -body {
    set nets {}
    foreach line [split [read_case core_flat.spice] \n] {
        if {[regexp {^[XC]\S*\s} $line]} {
            lappend nets {*}[lrange $line 1 end]
        }
    }
    set missing {}
    foreach node $smallsignal::checked_nodes {
        set path [smallsignal::flat_paths [smallsignal::node_path $node]]
        if {[regsub {^xcolumn\.xcore\.} $path {} net] && $net ni $nets} {
            lappend missing $net
        }
    }
    set missing
} -result {}

test flat-holds {the holds of the Y state reach the extracted core} -body {
    set held [smallsignal::read_held [file join $cases held_good.dat]]
    set text [smallsignal::flat_paths [smallsignal::expand [smallsignal::hold_text $held y] $root]]
    list [regexp {v\(xcolumn\.xcore\.xota_vcn\)=} $text] [regexp -line {^lh_ls xcolumn\.xcore\.xsc_ls } $text] \
        [regexp -line {^lh_inp xcolumn\.xcore\.inp } $text] [string match *xcore.xsc.* $text]
} -result {1 1 1 0}

test drop-core-include {the deck's own core gives way to the netlist's} -body {
    smallsignal::drop_core_include ".include \$ROOT/spice/sawcol.spice\n.include \$ROOT/spice/sawcol_core.spice\n.include \$ROOT/spice/wires.spice"
} -result ".include \$ROOT/spice/sawcol.spice\n* sawcol_core from the netlist\n.include \$ROOT/spice/wires.spice"

# Probes in the extracted core
test element-nets {nets of each kind of element line} -body {
    list [smallsignal::element_nets {X14 vss xota_bp outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.928 w=3.2 l=0.8}] \
        [smallsignal::element_nets {X85 xota_fp outp sky130_fd_pr__cap_mim_m3_1 l=30 w=30}] \
        [smallsignal::element_nets {Cw287 outp xota_fp 7.97072e-14}] [smallsignal::element_nets {X1 a b sub}]
} -result {{vss xota_bp outp vss} {xota_fp outp} {outp xota_fp} {a b}}

test element-unknown {an element of an unknown kind fails} -body {
    smallsignal::element_nets {L1 a b 1n}
} -returnCodes error -result "unknown element L1"

proc probed_lines {} {
    set lines {}
    foreach line [split [smallsignal::probed_flat_core [read_case core_flat.spice]] \n] {
        dict set lines [lindex $line 0] $line
    }
    return $lines
}

test flat-probe-ota {output devices, Cc and their fringe move to the OTA side} -body {
    set lines [probed_lines]
    lmap name {X14 X23 X53 X37 X85 X156 Cw287 Cw244} {regexp {out[pn]_ota} [dict get $lines $name]}
} -result {1 1 1 1 1 1 1 1}

test flat-probe-miller {nulling resistors and their fringe move to the OTA side, the Miller capacitors stay inside} -body {
    set text ".subckt sawcol_core vdd vss outp outn\nX23 vdd xota_ap outp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4\nX90 outp xota_zp vss sky130_fd_pr__res_high_po_0p69 l=25\nR91 outn xota_zn 12k\nX92 xota_bp xota_zp sky130_fd_pr__cap_mim_m3_1 l=38 w=38\nCw300 outp xota_zp 2e-15\nX47 inn az outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15\n.ends sawcol_core\n"
    set lines {}
    foreach line [split [smallsignal::probed_flat_core $text] \n] {
        dict set lines [lindex $line 0] $line
    }
    list [dict get $lines X90] [dict get $lines R91] [dict get $lines X92] [dict get $lines Cw300] [dict get $lines X47]
} -result {{X90 outp_ota xota_zp vss sky130_fd_pr__res_high_po_0p69 l=25} {R91 outn_ota xota_zn 12k} {X92 xota_bp xota_zp sky130_fd_pr__cap_mim_m3_1 l=38 w=38} {Cw300 outp_ota xota_zp 2e-15} {X47 inn az outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15}}

test flat-probe-core {switches, sense capacitors and loads stay on the core side} -body {
    set lines [probed_lines]
    lmap name {X9 X47 X13 X17 X25 Cw270 Cw231} {regexp {out[pn]_ota} [dict get $lines $name]}
} -result {0 0 0 0 0 0 0}

test flat-probe-ports {the probed core keeps the ports and gains the probes} -body {
    set lines [probed_lines]
    list [dict get $lines .subckt] [dict get $lines vprobe_p] [dict get $lines iprobe_n] [dict get $lines .ends]
} -result {{.subckt sawcol_core_probe vdd vss col vcm outp outn r s y az c1 c2 ibn ibp} {vprobe_p outp outp_ota dc 0 ac 0} {iprobe_n 0 outn_ota dc 0 ac 0} {.ends sawcol_core_probe}}

test flat-probe-no-ota {a core with nothing of the OTA on an output fails} -body {
    smallsignal::probed_flat_core ".subckt sawcol_core vdd vss outp outn\nX14 vss xota_bp outp vss sky130_fd_pr__nfet_01v8_lvt w=3.2\nCw1 outn vss 1e-15\n.ends sawcol_core\n"
} -returnCodes error -result "no element of the OTA drives outn"

test flat-probe-absent {a netlist without the core fails} -body {
    smallsignal::probed_flat_core ".subckt sawcol_bias vdd vss\n.ends sawcol_bias\n"
} -returnCodes error -result "the netlist holds no whole sawcol_core"

proc deck_case {core} {
    set folder [makeDirectory deck_$core]
    file mkdir [file join $folder spice]
    foreach {name text} {sawcol.spice "* column\n" sawcol_core.spice "* schematic core\n"} {
        set channel [open [file join $folder spice $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set template [makeFile "deck title\n.include \$ROOT/spice/sawcol.spice\n.include \$ROOT/spice/sawcol_core.spice\nlet vcn = v(xcolumn.xcore.xota.vcn)" deck_template.sp]
    smallsignal::deck $template $folder /run/header.spice /run/cells.spice {} $core
}

test deck-cores {each kind of core gets its own include and paths} -body {
    lmap core {none hierarchical flat} {
        set text [deck_case $core]
        list [string match "*schematic core*" $text] [string match "*xcore.xota_vcn*" $text] [string match "*.include \"/run/cells.spice\"*" $text]
    }
} -result {{1 0 1} {0 0 1} {0 1 1}}

# Starting guesses for the held extraction
test inner-nets {inner nets of the flat core leave out its ports} -body {
    smallsignal::flat_inner_nets [read_case core_flat.spice]
} -result {cmc inn inp xcmfb_rnb xcmfb_rnt xcmfb_rpb xcmfb_rpt xcmfb_xnbv_en_b xcmfb_xpbo_en_b xota_an xota_ap xota_bn xota_bp xota_fn xota_fp xota_snn xota_vcn xsc_az_late xsc_fn xsc_fp xsc_lr xsc_ls xsc_xfpv_en_b}

test inner-nets-unnamed {a net that a deck cannot name fails} -body {
    smallsignal::flat_inner_nets ".subckt sawcol_core vdd vss\nCw1 a#b vss 1f\n.ends\n"
} -returnCodes error -result "net 'a#b' of the extracted core cannot be named in a deck"

test guess-lines {each net is saved once and written for both states} -body {
    lassign [smallsignal::guess_lines {xota_ap cmc}] saves writes
    list [llength [split $saves \n]] [llength [split $writes \n]] [lindex [split $writes \n] 1]
} -result [list 2 10 {meas tran guess find v(xcolumn.xcore.xota_ap) at=$&t_az}]

test guesses-missing {a guess file without a net fails} -body {
    smallsignal::read_guesses [makeFile "# starting guesses\ncmc 0.91\n" guess_case.dat] {cmc xota_ap}
} -returnCodes error -result "guess_case.dat: no value for xota_ap"

test guesses-read {guesses come back by net} -body {
    smallsignal::read_guesses [makeFile "# starting guesses\ncmc 0.91\nxota_ap 1.2\n" guess_case.dat] {cmc xota_ap}
} -result {cmc 0.91 xota_ap 1.2}

cleanupTests
