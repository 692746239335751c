#!/usr/bin/env tclsh
# Loop and noise benches in two passes

source [file join [file dirname [info script]] measure.tcl]

namespace eval smallsignal {
    variable states {az y}

    # Nodes that pass one records in each state
    variable held_nodes {
        outp outn col rs tg r s y az c1 c2 spd smp photodiode
        cmc vcn ap an bp bn inp inn lr ls fp fn rpt rpb rnt rnb fd
    }

    # Nodes that pass two compares with the transient
    variable checked_nodes {
        outp outn col photodiode fd cmc vcn ap an bp bn inp inn lr ls fp fn rpt rpb rnt rnb
    }

    # Lines of an ngspice log that void its results
    variable log_errors {
        {^\s*(error|fatal)\M}
        {error:}
        {time reversal}
        {timestep too small}
        {aborted}
        {can not be reused}
        {interrupted due to error}
        {\mmeas\w*\M.*\mfailed}
        {failed!}
        {no such vector}
        {mismatched}
        {too (few|many) parameters}
        {undefined parameter}
        {unable to open}
        {is not a valid}
    }
}

proc smallsignal::progress {message} {
    puts "smallsignal: $message"
    flush stdout
}

proc smallsignal::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Return the lines of a log that make its run worthless
proc smallsignal::log_errors {text} {
    variable log_errors
    set found {}
    foreach line [split $text \n] {
        foreach pattern $log_errors {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Inline every .include under $ROOT, so the kit's and the run's own files
# stay as includes and $ROOT never reaches ngspice.
proc smallsignal::expand {text root {depth 0}} {
    if {$depth > 8} {
        error "includes nest deeper than 8 files"
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> relative]} {
            set path [file join $root $relative]
            lappend lines "* $relative" [expand [measure::read_file $path] $root [expr {$depth + 1}]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# Link each co-simulation image into the run folder. ngspice lowers the case
# of a sim_args path, so a short relative name is used instead.
proc smallsignal::link_cosim {text folder} {
    set result $text
    foreach {match path} [regexp -all -inline {sim_args=\["([^"]+)"\]} $text] {
        if {![file readable $path]} {
            error "co-simulation image $path is missing"
        }
        set link [file join $folder [string tolower [file tail $path]]]
        file delete $link
        file link -symbolic $link $path
        set result [string map [list $match "sim_args=\[\"./[file tail $link]\"\]"] $result]
    }
    return $result
}

# Kind of sawcol_core that a netlist defines: none, hierarchical (the
# schematic, with its ota, cmfb and sc instances) or flat (the extraction)
proc smallsignal::core_kind {text} {
    set kind none
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+sawcol_core\s} $line]} {
            if {$kind ne "none"} {
                error "the netlist defines sawcol_core twice"
            }
            set kind flat
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*x\S*\s.*\msawcol_(ota|cmfb|sc)\s*$} $line]} {
            set kind hierarchical
        }
    }
    if {$inside} {
        error "sawcol_core has no .ends"
    }
    return $kind
}

# Paths into the core as the flat extraction names them, where the inner
# nets of xota, xsc and xcmfb keep their names behind an underscore
proc smallsignal::flat_paths {text} {
    string map {xcore.xota. xcore.xota_ xcore.xsc. xcore.xsc_ xcore.xcmfb. xcore.xcmfb_} $text
}

# Leave out the deck's own copy of the core where the netlist brings one
proc smallsignal::drop_core_include {text} {
    regsub -all -line {^\s*\.include\s+"?\$ROOT/spice/sawcol_core\.spice"?\s*$} $text {* sawcol_core from the netlist} result
    return $result
}

# Nets of one element line of an extracted netlist
proc smallsignal::element_nets {words} {
    switch -glob -- [string tolower [lindex $words 0]] {
        c* - r* - d* { return [lrange $words 1 2] }
        m* { return [lrange $words 1 4] }
        x* {
            set last [lsearch -glob [lrange $words 1 end] *=*]
            if {$last < 0} {
                set last [expr {[llength $words] - 1}]
            }
            return [lrange $words 1 [expr {$last - 1}]]
        }
    }
    error "unknown element [lindex $words 0]"
}

# Inner nets of the flat core: every net of its elements that is neither a
# port nor ground, in order
proc smallsignal::flat_inner_nets {text} {
    set nets {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+sawcol_core\s+(.*)$} $line -> ports]} {
            set inside 1
            set ports [regexp -all -inline {\S+} $ports]
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\s*\.ends} $line]} break
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {[*$]*} [lindex $words 0]]} continue
        foreach net [element_nets $words] {
            if {$net ni $ports && $net ne "0" && $net ni $nets} {
                if {![regexp {^\w+$} $net]} {
                    error "net '$net' of the extracted core cannot be named in a deck"
                }
                lappend nets $net
            }
        }
    }
    return [lsort $nets]
}

# Inner nets of the OTA in a schematic core, as paths below xcore. The held
# decks start them at their transient values too, because at ss, -10 C in
# slow mode the held AZ state otherwise fell into the OTA's latched state
# with both outputs at vdd.
proc smallsignal::ota_inner_nets {text} {
    set nets {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+sawcol_ota\s+(.*)$} $line -> ports]} {
            set inside 1
            set ports [regexp -all -inline {\S+} $ports]
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\s*\.ends} $line]} break
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {[*$]*} [lindex $words 0]]} continue
        foreach net [element_nets $words] {
            if {$net ni $ports && $net ne "0" && "xota.$net" ni $nets} {
                lappend nets xota.$net
            }
        }
    }
    if {[llength $nets] == 0} {
        error "the netlist holds no sawcol_ota"
    }
    return [lsort $nets]
}

# Pass-one lines that save the flat core's inner nets and write their
# values at both states, as starting guesses for the held operating points
proc smallsignal::guess_lines {nets} {
    set saves {}
    set writes {}
    foreach state {az y} {
        lappend writes "echo \"# starting guesses\" > guess_$state.dat"
        foreach net $nets {
            lappend writes "meas tran guess find v(xcolumn.xcore.$net) at=\$&t_$state"
            lappend writes "echo \"$net \$&guess\" >> guess_$state.dat"
        }
    }
    foreach net $nets {
        lappend saves "save v(xcolumn.xcore.$net)"
    }
    return [list [join $saves \n] [join $writes \n]]
}

# The extracted core as sawcol_core_probe, with the loop probes between the
# OTA's outputs and the core's. An element joined to an output belongs to
# the OTA when every other net it has is an inner net of the OTA (xota_*) or
# a supply, as are the output devices, the nulling resistors and their
# fringe. Everything else on an output stays on the core's side.
proc smallsignal::probed_flat_core {text} {
    set lines {}
    set inside 0
    set moved {outp 0 outn 0}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+sawcol_core\s+(.*)$} $line -> ports]} {
            set inside 1
            lappend lines ".subckt sawcol_core_probe [string trim $ports]"
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            break
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {[*$]*} [lindex $words 0]]} continue
        set nets [element_nets $words]
        foreach output {outp outn} {
            if {$output ni $nets} continue
            set others [lsearch -all -inline -not -exact $nets $output]
            set inner [lsearch -all -inline -glob $others xota_*]
            set rest [lsearch -all -inline -regexp $others {^(?!xota_|vdd$|vss$)}]
            if {[llength $inner] > 0 && [llength $rest] == 0} {
                set index 0
                foreach word [lrange $words 1 [llength $nets]] {
                    incr index
                    if {$word eq $output} {
                        lset words $index ${output}_ota
                    }
                }
                dict incr moved $output
            }
        }
        lappend lines [join $words]
    }
    if {$inside || [llength $lines] == 0} {
        error "the netlist holds no whole sawcol_core"
    }
    dict for {output count} $moved {
        if {$count == 0} {
            error "no element of the OTA drives $output"
        }
    }

    # Add the probes, OTA side to core side
    lappend lines "vprobe_p outp outp_ota dc 0 ac 0" "vprobe_n outn outn_ota dc 0 ac 0" \
        "iprobe_p 0 outp_ota dc 0 ac 0" "iprobe_n 0 outn_ota dc 0 ac 0" ".ends sawcol_core_probe"
    return "* sawcol_core extracted, with loop probes\n[join $lines \n]\n"
}

# Column top with the probed core in place of sawcol_core
proc smallsignal::probed_column {text} {
    set count [regsub -all -line {^(xcore\s.*\s)sawcol_core\s*$} $text {\1sawcol_core_probe} result]
    if {$count != 1} {
        error "expected one xcore instance of sawcol_core, found $count"
    }
    return $result
}

# Build a deck from a template: its title, the corner's header and cells,
# then the body with its placeholders filled in. The core is the kind that
# the deck's own netlist holds (none, hierarchical or flat).
proc smallsignal::deck {template root header netlist {placeholders {}} {core none}} {
    set text [measure::read_file $template]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    if {$core ne "none"} {
        set body [drop_core_include $body]
    }
    set body [expand [string map $placeholders $body] $root]
    if {$core eq "flat"} {
        set body [flat_paths $body]
    }
    if {[regexp {@\w+@} $body unfilled]} {
        error "[file tail $template]: placeholder $unfilled is not filled in"
    }
    return "$title\n.include \"$header\"\n.include \"$netlist\"\n$body\n.end\n"
}

# Run one deck in the run folder and fail on any error in its log
proc smallsignal::simulate {name text folder} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    measure::write_file $deck $text
    progress "running $name.sp"
    flush stdout
    set start [clock milliseconds]
    set failed [catch {exec -ignorestderr ngspice -b $deck >& $log} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set output [measure::read_file $log]
    set errors [log_errors $output]
    if {$failed} {
        lappend errors "ngspice exited with an error ($message)"
    }
    if {[llength $errors] > 0} {
        foreach line [lrange $errors 0 4] {
            puts stderr "smallsignal: $name.log: $line"
        }
        error "$name failed, see $log"
    }
    progress [format "%s finished in %.1f s" $name $seconds]
    return $output
}

# Values that pass one held in one state, every node exactly once
proc smallsignal::read_held {path} {
    variable held_nodes
    set records [measure::read_records $path]
    set held {}
    foreach node $held_nodes {
        set rows [measure::records_of $records $node]
        if {[llength $rows] != 1} {
            error "[file tail $path] holds $node [llength $rows] times"
        }
        dict set held $node [lindex $rows 0 0]
    }
    return $held
}

# Ripple of each node over the window before a state, largest first, as
# node, ripple and drift in mV. The drift over the window is twice the step
# between the means of its halves, and the ripple is the swing left once that
# straight line is taken out, so a steady drift has no ripple and a node that
# rings through several periods has no drift.
proc smallsignal::window_ripples {records nodes} {
    set ripples {}
    foreach node $nodes {
        set rows [measure::records_of $records window.$node 4]
        if {[llength $rows] != 1} {
            error "window of $node is recorded [llength $rows] times"
        }
        lassign [lindex $rows 0] early late lowest highest
        if {$lowest > min($early, $late) || $highest < max($early, $late)} {
            error "window of $node has a mean outside its lowest and highest values"
        }
        set drift [expr {2.0 * ($late - $early) * 1000.0}]
        set ripple [expr {max(0.0, ($highest - $lowest) * 1000.0 - abs($drift))}]
        lappend ripples [list $node $ripple $drift]
    }
    return [lsort -real -decreasing -index 1 $ripples]
}

# Where each analog held node sits in the column
proc smallsignal::node_path {node} {
    switch -- $node {
        outp - outn - col - photodiode { return $node }
        fd { return xpixel.fd }
        cmc - inp - inn { return xcolumn.xcore.$node }
        lr - ls - fp - fn { return xcolumn.xcore.xsc.$node }
        rpt - rpb - rnt - rnb { return xcolumn.xcore.xcmfb.$node }
        vcn - ap - an - bp - bn { return xcolumn.xcore.xota.$node }
    }
    error "no path for held node $node"
}

# Starting guesses of one state, one value for every inner net
proc smallsignal::read_guesses {path nets} {
    set guesses [dict create]
    dict for {net rows} [measure::read_records $path] {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1
                || ![string is double -strict [lindex $rows 0 0]]} {
            error "[file tail $path]: bad value for $net"
        }
        dict set guesses $net [lindex $rows 0 0]
    }
    foreach net $nets {
        if {![dict exists $guesses $net]} {
            error "[file tail $path]: no value for $net"
        }
    }
    return $guesses
}

# Parameters and extra holds of one state for pass two. Every analog node
# also starts the operating point at its transient value, because from
# ngspice's own start the held Y state found no solution in one run.
proc smallsignal::hold_text {held state {inner {}}} {
    variable checked_nodes
    set lines [list "* held values, $state state"]
    dict for {node value} $held {
        lappend lines ".param hold_$node=$value"
    }
    set guesses {}
    foreach node $checked_nodes {
        lappend guesses "v([node_path $node])=[dict get $held $node]"
    }
    lappend lines ".nodeset [join $guesses { }]"

    # Start the extracted core's inner nets where the transient left them
    dict for {net value} $inner {
        lappend lines ".nodeset v(xcolumn.xcore.$net)=$value"
    }
    if {$state eq "y"} {
        lappend lines {.include "$ROOT/benches/include/hold_nodes_y.spice"}
    }
    return "[join $lines \n]\n"
}

# Pair each checked node's transient and operating values
proc smallsignal::operating_pairs {held operating state} {
    variable checked_nodes
    set pairs {}
    foreach node $checked_nodes {
        foreach {source values} [list transient $held "operating point" $operating] {
            if {![dict exists $values $node]} {
                error "$state state: no $source value for $node"
            }
        }
        lappend pairs [list ${state}_$node [dict get $held $node] [dict get $operating $node]]
    }
    return $pairs
}

# Read a wrdata table of numbers, each row as wide as the first
proc smallsignal::read_table {path {width 0}} {
    set rows {}
    set number 0
    foreach line [split [measure::read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "[file tail $path]:$number: '$word' is not a number"
            }
        }
        if {$width == 0} {
            set width [llength $words]
        } elseif {[llength $words] != $width} {
            error "[file tail $path]:$number: [llength $words] columns, expected $width"
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "[file tail $path] holds fewer than two rows"
    }
    return $rows
}

# Crossover and phase margin of a return ratio given as frequency, real and
# imaginary part. The return ratio is positive at low frequency for negative
# feedback, so the margin is 180 degrees plus its phase at the crossover.
proc smallsignal::loop_margin {rows} {
    set pi [expr {acos(-1.0)}]
    set previous_phase {}
    set points {}
    foreach row [lsort -real -index 0 $rows] {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$frequency <= 0.0 || $magnitude <= 0.0} {
            error "loop table has a point at $frequency Hz with no gain"
        }
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$previous_phase ne ""} {
            while {$phase - $previous_phase > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous_phase < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        set previous_phase $phase
        lappend points [list $frequency $magnitude $phase]
    }

    # Check the low-frequency end
    lassign [lindex $points 0] low_frequency low_magnitude low_phase
    if {$low_magnitude <= 1.0} {
        error [format "loop gain is %.3g at %.3g Hz, below one" $low_magnitude $low_frequency]
    }
    if {abs($low_phase) > 90.0} {
        error [format "loop phase is %.1f deg at %.3g Hz, so the feedback is not negative" $low_phase $low_frequency]
    }

    # Interpolate the first crossing of unity gain on log scales
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 m0 p0
        lassign [lindex $points $index] f1 m1 p1
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set crossover [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            return [dict create crossover_hz $crossover margin_deg [expr {180.0 + $phase}] low_gain $low_magnitude]
        }
    }
    error [format "loop gain never falls through one below %.3g Hz" [lindex $points end 0]]
}

# The worse of several margins, as a state and its margin
proc smallsignal::worse_margin {margins} {
    if {[dict size $margins] == 0} {
        error "no margins to compare"
    }
    set worst {}
    dict for {state margin} $margins {
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $state $margin]
        }
    }
    return $worst
}

# Power of a density table (V/sqrt(Hz)) between two neighbouring points,
# taken as a power law, as ngspice integrates its own noise totals
proc smallsignal::segment_power {f0 p0 f1 p1} {
    if {$p0 <= 0.0 || $p1 <= 0.0} {
        return [expr {($f1 - $f0) * ($p0 + $p1) / 2.0}]
    }
    set slope [expr {log($p1 / $p0) / log($f1 / $f0)}]
    if {abs($slope + 1.0) < 1e-9} {
        return [expr {$p0 * $f0 * log($f1 / $f0)}]
    }
    return [expr {$p0 * $f0 / ($slope + 1.0) * (($f1 / $f0) ** ($slope + 1.0) - 1.0)}]
}

# Mean over f0 to f1 of 4 sin^2(pi f dt), the weight of a stationary noise in
# the difference of two samples dt apart. Taking the mean over each segment
# keeps it right where the sweep is far coarser than 1/dt.
proc smallsignal::cds_weight {f0 f1 dt} {
    set pi [expr {acos(-1.0)}]
    if {$f1 - $f0 <= 0.0} {
        return [expr {4.0 * sin($pi * $f0 * $dt) ** 2}]
    }
    return [expr {2.0 - (sin(2.0 * $pi * $f1 * $dt) - sin(2.0 * $pi * $f0 * $dt)) / ($pi * $dt * ($f1 - $f0))}]
}

# Weight of a term that is one of two equal halves of a stored and re-read
# noise: the OTA's own noise is held on C_F when AZ opens and appears again
# at the ADC's sample dt later, so each of its two spectra gets half of the
# difference weight. Far above 1/dt that is one, and far below it is zero.
proc smallsignal::hold_weight {f0 f1 dt} {
    return [expr {[cds_weight $f0 $f1 $dt] / 2.0}]
}

# Integrated noise in uV of a density table, over the whole sweep, weighted
# by none, cds (two samples dt apart) or hold (stored and read dt apart)
proc smallsignal::integrated_uv {rows {weight none} {dt 0.0}} {
    if {$weight ni {none cds hold}} {
        error "unknown noise weight $weight"
    }
    if {$weight ne "none" && !($dt > 0.0)} {
        error "noise weight $weight needs a positive interval, not $dt"
    }
    set sum 0.0
    set previous {}
    foreach row [lsort -real -index 0 $rows] {
        lassign $row frequency density
        set power [expr {$density * $density}]
        if {$previous ne ""} {
            lassign $previous f0 p0
            set segment [segment_power $f0 $p0 $frequency $power]
            if {$weight ne "none"} {
                set segment [expr {$segment * [${weight}_weight $f0 $frequency $dt]}]
            }
            set sum [expr {$sum + $segment}]
        }
        set previous [list $frequency $power]
    }
    if {$previous eq "" || $sum <= 0.0} {
        error "empty noise spectrum"
    }
    return [expr {sqrt($sum) * 1e6}]
}

# Weight and interval of each noise term. The held input difference reaches
# the output through C_F alone, because R and S are open by then. The OTA's
# own noise is stored when AZ falls and read at smp's fall, and the column
# samples are taken at R's and S's falls, so what each pair of instants
# shares cancels.
proc smallsignal::term_weights {instants} {
    foreach name {t_r_fall t_s_fall t_az_fall t_smp_fall} {
        if {![dict exists $instants $name]} {
            error "no instant $name"
        }
    }
    set samples [expr {[dict get $instants t_s_fall] - [dict get $instants t_r_fall]}]
    set held [expr {[dict get $instants t_smp_fall] - [dict get $instants t_az_fall]}]
    if {!($samples > 0.0)} {
        error "S falls before R"
    }
    if {!($held > 0.0) || [dict get $instants t_az_fall] < [dict get $instants t_s_fall]} {
        error "AZ does not fall between S's fall and smp's fall"
    }
    return [dict create \
        y_output [list y_output hold $held] \
        az_held [list az_inputs hold $held] \
        column_samples [list az_column cds $samples]]
}

# Noise terms in uV from the spectra of both states
proc smallsignal::noise_terms {spectra instants} {
    dict for {term setting} [term_weights $instants] {
        lassign $setting spectrum weight dt
        dict set terms $term [integrated_uv [dict get $spectra $spectrum] $weight $dt]
    }
    return $terms
}

# Every vector of an ngspice ASCII raw file, as a dict of name to values
proc smallsignal::read_raw {path} {
    set text [measure::read_file $path]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
        || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]} {
        error "[file tail $path] has no variable or point count"
    }
    set start [string first "\nVariables:" $text]
    set middle [string first "\nValues:" $text]
    if {$start < 0 || $middle < $start} {
        error "[file tail $path] has no variable list or values"
    }
    set header [string range $text [expr {$start + 11}] $middle]
    set body [string range $text [expr {$middle + 8}] end]
    set names {}
    foreach line [split $header \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2} continue
        if {[lindex $words 0] != [llength $names]} {
            error "[file tail $path]: variable [lindex $words 1] is out of order"
        }
        lappend names [lindex $words 1]
    }
    if {[llength $names] != $count} {
        error "[file tail $path] lists [llength $names] variables, expected $count"
    }
    set words [regexp -all -inline {\S+} $body]
    set width [expr {$count + 1}]
    if {[llength $words] != $points * $width} {
        error "[file tail $path] holds [llength $words] values, expected [expr {$points * $width}]"
    }
    if {$points < 2} {
        error "[file tail $path] holds $points points"
    }
    if {[regexp -nocase {[^0-9e.+\s-]|nan|inf} $body bad]} {
        error "[file tail $path]: '$bad' in the values is not part of a number"
    }
    set columns {}
    for {set index 0} {$index <= $count} {incr index} {
        set column {}
        for {set position $index} {$position < [llength $words]} {incr position $width} {
            lappend column [lindex $words $position]
        }
        lappend columns $column
    }
    set point 0
    foreach label [lindex $columns 0] {
        if {$label != $point} {
            error "[file tail $path]: point $point is out of order"
        }
        incr point
    }
    foreach column [lrange $columns 1 end] {
        foreach word $column {
            if {![string is double -strict $word]} {
                error "[file tail $path]: '$word' is not a number"
            }
        }
    }
    set columns [lrange $columns 1 end]
    set vectors {}
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    return $vectors
}

# Short name of a device's noise vector, such as core.ota.mcx for
# onoise.m.xcolumn.xcore.xota.xmcx.msky130_fd_pr__nfet_01v8. A device of
# the extracted core keeps its number as Magic wrote it (core.x65).
proc smallsignal::device_label {name} {
    regsub {^onoise[._]} $name {} label
    regsub {^[a-z]\.} $label {} label
    regsub {\.[a-z]sky130_fd_pr__\w+$} $label {} label
    set parts {}
    foreach part [split $label .] {
        if {$part eq "xcolumn"} continue
        if {![regexp {^x\d+$} $part]} {
            set part [regsub {^x} $part {}]
        }
        lappend parts $part
    }
    return [join $parts .]
}

# Density of each device's total noise, leaving out its components (a
# vector is a component when it is another vector's name plus a suffix)
proc smallsignal::device_spectra {vectors} {
    if {![dict exists $vectors frequency] || ![dict exists $vectors onoise_spectrum]} {
        error "noise vectors lack frequency or onoise_spectrum"
    }
    set frequencies [dict get $vectors frequency]
    set devices {}
    dict for {name values} $vectors {
        if {![regexp {^onoise[._]} $name] || $name eq "onoise_spectrum"} continue
        if {[regexp {^(.+)[._][^._]+$} $name -> parent] && [dict exists $vectors $parent]} continue
        dict set devices [device_label $name] [lmap frequency $frequencies density $values {list $frequency $density}]
    }
    if {[dict size $devices] == 0} {
        error "noise vectors hold no device"
    }
    return $devices
}

# Weighted contribution of each device in uV, largest first. The devices
# must add up to the total spectrum, so a lost or doubled vector fails.
proc smallsignal::device_contributions {vectors weight dt} {
    set total_rows [lmap frequency [dict get $vectors frequency] density [dict get $vectors onoise_spectrum] {list $frequency $density}]
    set total [integrated_uv $total_rows $weight $dt]
    set contributions {}
    set sum 0.0
    dict for {device rows} [device_spectra $vectors] {
        if {[catch {integrated_uv $rows $weight $dt} value]} {
            set value 0.0
        }
        set sum [expr {$sum + $value * $value}]
        lappend contributions [list $device $value]
    }
    if {abs(sqrt($sum) - $total) > 0.02 * $total} {
        error [format "devices add up to %.4g uV against a total of %.4g uV" [expr {sqrt($sum)}] $total]
    }
    return [lsort -real -decreasing -index 1 $contributions]
}

proc smallsignal::environment {} {
    set values {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_FAST SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        dict set values $name $::env($name)
    }
    if {![string is double -strict [dict get $values SIGNOFF_FAST]]} {
        error "SIGNOFF_FAST is not a number"
    }
    return $values
}

proc smallsignal::main {mode} {
    variable states
    variable checked_nodes
    if {$mode ni {loop noise}} {
        error "usage: tclsh benches/smallsignal.tcl loop|noise"
    }
    set settings [environment]
    set root [pwd]
    set folder [file normalize [dict get $settings SIGNOFF_DIR]]
    set header [file normalize [dict get $settings SIGNOFF_HEADER]]
    set netlist [file normalize [dict get $settings SIGNOFF_NETLIST]]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "corner"}]
    progress "$mode at $corner, fast [dict get $settings SIGNOFF_FAST], [dict get $settings SIGNOFF_TEMP] C"
    file mkdir $folder
    cd $folder
    foreach old [glob -nocomplain -directory $folder held_*.dat op_*.dat loop_*.dat noise_*.dat noise_*.raw timing.dat op.dat noise.dat] {
        file delete $old
    }

    # Find the core that the netlist brings
    set core [core_kind [measure::read_file $netlist]]
    progress "core in the netlist: $core"

    # Pass one: the column's transient. It also records every inner net of
    # the flat core, or of the OTA in a schematic core, because the held
    # states at ss, -10 C in slow mode found no operating point from the
    # checked nodes alone.
    if {$core eq "flat"} {
        set inner_nets [flat_inner_nets [measure::read_file $netlist]]
    } else {
        set inner_nets [ota_inner_nets [measure::read_file $netlist]]
    }
    lassign [guess_lines $inner_nets] saves writes
    set text [deck [file join $root benches smallsignal_tran.sp] $root $header $netlist [list @guess_saves@ $saves @guess_writes@ $writes] $core]
    simulate pass1 [link_cosim $text $folder] $folder
    set timing [measure::read_records [file join $folder timing.dat]]
    set window [lindex [measure::records_of $timing window] 0 0]
    set unsettled {}
    foreach state $states {
        set path [file join $folder held_$state.dat]
        dict set held $state [read_held $path]

        # Check that the state is quiet
        set ripples [window_ripples [measure::read_records $path] $checked_nodes]
        lassign [lindex $ripples 0] node ripple
        set drifts [lsort -real -decreasing -index 1 [lmap row $ripples {list [lindex $row 0] [expr {abs([lindex $row 2])}]}]]
        progress [format "%s state: ripple at most %.3f mV (%s), drift at most %.3f mV (%s) over %.2f us" \
            $state $ripple $node [lindex $drifts 0 1] [lindex $drifts 0 0] [expr {$window * 1e6}]]
        if {$ripple > 2.0} {
            lappend unsettled [format "%s ripples by %.1f mV in the %s state" $node $ripple $state]
        }
    }

    # Stop where a state rings, because no held operating point stands for it
    if {[llength $unsettled] > 0} {
        error [format "the column is not at a DC state (%s, limit 2 mV over %.2f us)" [join $unsettled ", "] [expr {$window * 1e6}]]
    }

    # Pass two: each state held. The loop probes the extracted core where the
    # netlist brings it, and otherwise the probed schematic copy.
    set template [file join $root benches [expr {$mode eq "loop" ? "loop_held.sp" : "noise_held.sp"}]]
    set probe {$ROOT/benches/include/probe_core.spice}
    if {$mode eq "loop" && $core eq "flat"} {
        set probe [file join $folder core_probed.spice]
        measure::write_file $probe [probed_flat_core [measure::read_file $netlist]]
    }
    measure::write_file [file join $folder column_probed.spice] [probed_column [measure::read_file [file join $root spice sawcol.spice]]]
    foreach state $states {
        set inner [read_guesses [file join $folder guess_$state.dat] $inner_nets]
        set holds [expand [hold_text [dict get $held $state] $state $inner] $root]
        if {$core eq "flat"} {
            set holds [flat_paths $holds]
        }
        measure::write_file [file join $folder hold_$state.spice] $holds
        set placeholders [list @state@ $state @holds@ [file join $folder hold_$state.spice] @column@ [file join $folder column_probed.spice] @probe@ $probe]
        simulate ${mode}_$state [deck $template $root $header $netlist $placeholders $core] $folder
    }

    # Check the operating points against the transient
    set lines {}
    foreach state $states {
        set operating {}
        dict for {node rows} [measure::read_records [file join $folder op_$state.dat]] {
            dict set operating $node [lindex $rows 0 0]
        }
        foreach pair [operating_pairs [dict get $held $state] $operating $state] {
            lappend lines "op.[join $pair]"
        }
    }
    measure::write_file [file join $folder op.dat] "[join $lines \n]\n"
    set nodes [measure::records_with_prefix [measure::read_records [file join $folder op.dat]] op. 2]
    set misses [measure::operating_point_misses $nodes 2.0]
    foreach miss $misses {
        progress [format "node %s differs from the transient by %.3f mV" {*}$miss]
    }
    if {[llength $misses] > 0} {
        error "operating point differs from the transient at [llength $misses] nodes"
    }
    progress "[llength $nodes] nodes within 2 mV of the transient"

    if {$mode eq "loop"} {
        foreach loop {diff cm} {
            set margins {}
            foreach state $states {
                set result [loop_margin [read_table [file join $folder loop_${state}_$loop.dat] 3]]
                dict set margins $state [dict get $result margin_deg]
                progress [format "%s loop, %s state: T0 %.4g, crossover %.4g kHz" \
                    $loop $state [dict get $result low_gain] [expr {[dict get $result crossover_hz] / 1e3}]]
                figure pm_${loop}_${state}_deg [dict get $result margin_deg]
                figure fc_${loop}_${state}_khz [expr {[dict get $result crossover_hz] / 1e3}]
            }
            lassign [worse_margin $margins] state margin
            progress "$loop loop is worse in the $state state"
            figure pm_${loop}_deg $margin
        }
        return
    }

    # Noise terms and their sum
    foreach {name state output} {y_output y output az_inputs az inputs az_column az column} {
        dict set spectra $name [read_table [file join $folder noise_${state}_$output.dat] 2]
    }
    set instants {}
    foreach name {t_r_fall t_s_fall t_az_fall t_smp_fall} {
        dict set instants $name [lindex [measure::records_of $timing $name] 0 0]
    }
    progress [format "R to S in %.3f us, AZ to smp in %.3f us" \
        [expr {([dict get $instants t_s_fall] - [dict get $instants t_r_fall]) * 1e6}] \
        [expr {([dict get $instants t_smp_fall] - [dict get $instants t_az_fall]) * 1e6}]]
    set terms [noise_terms $spectra $instants]
    set lines {}
    dict for {name value} $terms {
        lappend lines "noise.$name $value"
        figure ${name}_uv $value
    }

    # Rank the devices behind each term
    set ranking {}
    dict for {term setting} [term_weights $instants] {
        lassign $setting spectrum weight dt
        set raw [file join $folder noise_$spectrum.raw]
        set contributions [device_contributions [read_raw $raw] $weight $dt]
        set top [lmap entry [lrange $contributions 0 5] {format "%s %.0f" {*}$entry}]
        progress "$term: [join $top {, }] uV"
        foreach entry $contributions {
            lappend ranking "$term [join $entry]"
        }
    }
    file delete {*}[glob -nocomplain -directory $folder noise_*.raw]
    measure::write_file [file join $folder noise_devices.dat] "[join $ranking \n]\n"
    measure::write_file [file join $folder noise.dat] "[join $lines \n]\n"
    set total [measure::noise_total_uv [measure::records_with_prefix [measure::read_records [file join $folder noise.dat]] noise.]]
    figure vn_in_uv $total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {smallsignal::main [lindex $argv 0]} message]} {
        puts stderr "smallsignal: $message"
        exit 1
    }
}
