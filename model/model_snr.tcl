#!/usr/bin/env tclsh
# Model SNR against swing

source [file join [file dirname [info script]] model_bench.tcl]

namespace eval snr {
    variable rows 2500
    variable cycles 137
    variable row_rate 2500.0
    variable swings_mv {1 2 5 10 20 50 100 200 350}
    variable centre 0.175
    variable seed 1
}

proc snr::progress {message} {
    puts "snr: $message"
    flush stdout
}

# Column levels of a sine around mid-scale, one sample for each row: the
# swing between reset and signal runs over centre +- swing / 2
proc snr::sine_levels {reset swing cycles count} {
    variable centre
    set levels {}
    set pi [expr {acos(-1.0)}]
    for {set index 0} {$index < $count} {incr index} {
        set difference [expr {$centre + $swing / 2.0 * sin(2.0 * $pi * $cycles * $index / $count)}]
        lappend levels [list $reset [expr {$reset - $difference}]]
    }
    return $levels
}

# SNR in dB of a coherently sampled sine, which completes a whole number of
# cycles in the record. The signal is the power in its DFT bin, and the
# noise is every other bin but DC, distortion included.
proc snr::coherent_snr_db {samples cycles} {
    set count [llength $samples]
    if {$count < 16} {
        error "$count samples are too few for an SNR"
    }
    if {![string is integer -strict $cycles] || $cycles <= 0 || 2 * $cycles >= $count} {
        error "$cycles cycles in $count samples is not a coherent record"
    }
    foreach sample $samples {
        if {![string is double -strict $sample] || [string match -nocase *nan* $sample] || [string match -nocase *inf* $sample]} {
            error "sample '$sample' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set pi [expr {acos(-1.0)}]
    set cosine 0.0
    set sine 0.0
    set total 0.0
    set index 0
    foreach sample $samples {
        set value [expr {$sample - $mean}]
        set phase [expr {2.0 * $pi * $cycles * $index / $count}]
        set cosine [expr {$cosine + $value * cos($phase)}]
        set sine [expr {$sine + $value * sin($phase)}]
        set total [expr {$total + $value * $value}]
        incr index
    }
    set signal [expr {2.0 * ($cosine ** 2 + $sine ** 2) / double($count) ** 2}]
    set noise [expr {$total / $count - $signal}]
    if {!($noise > 1e-12 * $signal)} {
        error "the record holds no noise beside its sine"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# Check that a model bench run finished and return its parameter file
proc snr::bench_parameters {folder} {
    set log [measure::read_file [file join $folder command.log]]
    if {![regexp -line {^agree_mv = \S+$} $log]} {
        error "the model bench in $folder did not finish"
    }
    set path [file join $folder model_params.dat]
    model::read_parameters $path
    return $path
}

# Commit of the project, marked where the tree differs from it
proc snr::commit {root} {
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc snr::write_table {path results folder commit} {
    variable cycles
    variable row_rate
    variable rows
    set lines [list "# SNR of the column model" "" \
        "The real-number model of the column (`model/sawcol_model.sv`) was run in slow mode with a $cycles Hz sine on the pixel's swing, [format %g $row_rate] rows a second, $rows rows for each swing. The sine runs around 175 mV of swing, and the swing in the table is its peak-to-peak value. Each record holds exactly $cycles cycles, so the SNR is read from a coherent DFT: the signal is the power in the sine's bin and the noise is every other bin but DC. The model's noise comes from the noise estimate of the transistors in slow mode, so these figures are estimates too, and they gate nothing." \
        "" \
        "`make snr` wrote this page and `doc/snr.png` at commit $commit. It took the model's parameters from the model bench run in `$folder`." \
        "" "| Swing (mV) | SNR (dB) |" "|---|---|"]
    foreach result $results {
        lappend lines [format "| %g | %.1f |" {*}$result]
    }
    lappend lines "" {![SNR against swing](snr.png)} ""
    measure::write_file $path [join $lines \n]
}

proc snr::plot {data output} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (make deps)"
    }
    set script [file rootname $data].gp
    measure::write_file $script [string map [list @DATA@ $data @OUTPUT@ [file normalize $output]] {
set terminal pngcairo size 640,420 font "sans,10"
set output "@OUTPUT@"
set grid
set logscale x
set xlabel "swing, peak to peak (mV)"
set ylabel "SNR (dB)"
set key off
plot "@DATA@" using 1:2 with linespoints lw 1.5 pt 7 lc rgb "#1f4e9e"
}]
    exec gnuplot $script
}

proc snr::main {folder table png} {
    variable rows
    variable cycles
    variable swings_mv
    variable seed
    set root [pwd]
    set folder [file normalize $folder]
    set parameters [bench_parameters $folder]
    set reset [dict get [lindex [model::read_rows [file join $folder column_ramp.dat]] 0] reset]
    progress "parameters from $folder, reset level [format %.4f $reset] V"

    set work [file join $root build snr]
    file mkdir $work
    set image [model::compile $root $work]
    set results {}
    set lines {}
    foreach swing $swings_mv {
        set levels [sine_levels $reset [expr {$swing * 1e-3}] $cycles $rows]
        set output [model::run $image $work swing_$swing $parameters $levels [list +seed=$seed]]
        set samples [lmap row $output {expr {[lindex $row 2] - [lindex $row 3]}}]
        set value [coherent_snr_db $samples $cycles]
        progress [format "%g mV: %.1f dB" $swing $value]
        lappend results [list $swing $value]
        lappend lines "$swing $value"
    }
    set data [file join $work snr.dat]
    measure::write_file $data "[join $lines \n]\n"
    write_table $table $results [string map [list "$root/" ""] $folder] [commit $root]
    plot $data $png
    progress "wrote $table and $png"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh model/model_snr.tcl MODEL_RUN_FOLDER TABLE.md PLOT.png"
        exit 2
    }
    if {[catch {snr::main {*}$argv} message]} {
        puts stderr "snr: $message"
        exit 1
    }
}
