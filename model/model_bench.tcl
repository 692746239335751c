#!/usr/bin/env tclsh
# Column model bench

source [file join [file dirname [info script]] .. benches smallsignal.tcl]

namespace eval model {
    variable full_scale 0.35
    variable noise_rows 2000
    variable seed 1
    variable parameter_names {
        c_r c_s c_fp c_fn a0 gbw slew vos injection cm_offset noise_r noise_s noise_az
    }

    # Holding sources of the capacitor run, one for each capacitor
    variable capacitor_sources {c_r vinn_r c_s vinp_s c_fn vinn_fn c_fp vinp_fp}

    # Thresholds of the slew-rate run: 20 and 60 percent of its 350 mV step
    variable slew_span 0.14

    # Decks running in the background, by name
    variable running {}
}

proc model::progress {message} {
    puts "model: $message"
    flush stdout
}

proc model::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Capacitance of each capacitor in F from the AC current of its holding
# source (frequency, real and imaginary part). A capacitor draws a leading
# current, so a negative or lossy reading fails.
proc model::capacitances {records} {
    variable capacitor_sources
    set values {}
    foreach {name source} $capacitor_sources {
        set rows [measure::records_of $records $source 3]
        if {[llength $rows] != 1} {
            error "$source is recorded [llength $rows] times"
        }
        lassign [lindex $rows 0] frequency real imaginary
        if {!($frequency > 0.0)} {
            error "$source was read at $frequency Hz"
        }
        if {!($imaginary > 0.0)} {
            error "$source draws no leading current, so $name reads no capacitance"
        }
        if {abs($real) > 0.05 * $imaginary} {
            error [format "%s has a loss of %.3g, not a capacitor's" $source [expr {abs($real) / $imaginary}]]
        }
        dict set values $name [expr {$imaginary / (2.0 * acos(-1.0) * $frequency)}]
    }
    return $values
}

# Differential slew rate in V/s, the slower of the rising and falling step,
# from the times at which the output passed 20 and 60 percent of it
proc model::slew_rate {records} {
    variable slew_span
    lassign [lindex [measure::records_of $records step 2] 0] high low
    if {abs($high - 0.35) > 0.02 || abs($low) > 0.02} {
        error [format "the slew run's step ends at %.4g V and %.4g V, not 0.35 V and 0 V" $high $low]
    }
    set rates {}
    foreach edge {rise fall} {
        lassign [lindex [measure::records_of $records $edge 2] 0] first second
        if {!($first > 0.0) || !($second > $first)} {
            error "the $edge passes 60 percent before 20 percent"
        }
        lappend rates [expr {$slew_span / ($second - $first)}]
    }
    return [tcl::mathfunc::min {*}$rates]
}

# Loop gain rows as frequency, real and imaginary part, from wrdata's
# columns of frequency and value for each of the two parts
proc model::loop_rows {rows} {
    lmap row $rows {
        lassign $row frequency real again imaginary
        if {$again != $frequency} {
            error "the loop table's parts disagree on frequency ($frequency, $again)"
        }
        list $frequency $real $imaginary
    }
}

# OTA parameters from its block run: DC gain, unity-gain frequency, slew
# rate and input offset. In the AZ connection the output is A Vos / (1 + A).
proc model::ota_parameters {records loop_rows} {
    set loop [smallsignal::loop_margin $loop_rows]
    set a0 [dict get $loop low_gain]
    set vd [lindex [measure::records_of $records vd_az 1] 0 0]
    return [dict create a0 $a0 gbw [dict get $loop crossover_hz] \
        slew [slew_rate $records] vos [expr {$vd * (1.0 + $a0) / $a0}]]
}

# Rows of a column run, each as a dict. Each row's instants must follow
# one another as the phases do (R, S, then smp), and the rows in time.
proc model::read_rows {path} {
    set rows {}
    set previous 0.0
    foreach values [measure::records_of [measure::read_records $path] row 8] {
        lassign $values number t_r t_s t_smp reset signal outp outn
        if {!($t_r > $previous && $t_s > $t_r && $t_smp > $t_s)} {
            error "[file tail $path]: the instants of row [expr {int($number)}] are out of order"
        }
        set previous $t_smp
        lappend rows [dict create number [expr {int($number)}] reset $reset signal $signal outp $outp outn $outn]
    }
    return $rows
}

# Output of the model's equations for a sampled difference, before injection
proc model::transfer {parameters difference} {
    dict with parameters {
        set gain [expr {$c_r * $c_s / ($c_r + $c_s) * (1.0 / $c_fn + 1.0 / $c_fp)}]
        return [expr {($gain * $difference + 2.0 * $vos / $a0) / (1.0 + 2.0 / $a0)}]
    }
}

# Injection as a differential output offset, and the output common mode
# against vcm, from the rows with the column held for both samples
proc model::offsets {parameters rows vcm} {
    if {[llength $rows] == 0} {
        error "no held rows"
    }
    set injection 0.0
    set common 0.0
    foreach row $rows {
        dict with row {
            set injection [expr {$injection + ($outp - $outn) - [transfer $parameters [expr {$reset - $signal}]]}]
            set common [expr {$common + ($outp + $outn) / 2.0 - $vcm}]
        }
    }
    set count [llength $rows]
    return [dict create injection [expr {$injection / $count}] cm_offset [expr {$common / $count}]]
}

# Noise terms in uV from the output of the noise bench
proc model::noise_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "the noise bench printed $name twice"
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "the noise bench printed $name as '$value'"
            }
            dict set figures $name $value
        }
    }
    foreach name {y_output_uv az_held_uv column_samples_uv vn_in_uv} {
        if {![dict exists $figures $name]} {
            error "the noise bench printed no $name"
        }
        if {[dict get $figures $name] < 0.0} {
            error "the noise bench printed a negative $name"
        }
    }
    return $figures
}

# Noise held with each sample, in V. The column term is the difference of
# two equal samples, and the OTA's Y-output and held-input terms are both
# stored when AZ opens.
proc model::noise_parameters {figures} {
    set column [expr {[dict get $figures column_samples_uv] * 1e-6}]
    set held [expr {hypot([dict get $figures y_output_uv], [dict get $figures az_held_uv]) * 1e-6}]
    return [dict create noise_r [expr {$column / sqrt(2.0)}] noise_s [expr {$column / sqrt(2.0)}] noise_az $held]
}

proc model::write_parameters {path parameters} {
    variable parameter_names
    set lines {}
    foreach name $parameter_names {
        if {![dict exists $parameters $name]} {
            error "model parameter $name is not set"
        }
        lappend lines [format "%s %.9e" $name [dict get $parameters $name]]
    }
    measure::write_file $path "[join $lines \n]\n"
}

proc model::read_parameters {path} {
    variable parameter_names
    set records [measure::read_records $path]
    set parameters {}
    foreach name $parameter_names {
        dict set parameters $name [lindex [measure::records_of $records $name 1] 0 0]
    }
    if {[dict size $records] != [llength $parameter_names]} {
        error "[file tail $path] holds names that the model does not take"
    }
    return $parameters
}

# Column levels of each model row, reset and signal in V
proc model::write_levels {path levels} {
    set lines {}
    foreach level $levels {
        lassign $level reset signal
        lappend lines [format "%.9e %.9e" $reset $signal]
    }
    measure::write_file $path "[join $lines \n]\n"
}

# Rows that the model wrote, as reset, signal, outp and outn, exactly as
# many as it was given
proc model::read_model_rows {path count} {
    set rows [measure::records_of [measure::read_records $path] row 5]
    if {[llength $rows] != $count} {
        error "the model wrote [llength $rows] rows, expected $count"
    }
    set index 0
    set result {}
    foreach row $rows {
        if {[lindex $row 0] != $index} {
            error "the model's row [lindex $row 0] is out of order"
        }
        incr index
        lappend result [lrange $row 1 end]
    }
    return $result
}

# Worst difference in mV of differential output between the column and the
# model, row by row. Each pair of rows must have the same column levels.
proc model::agreement_mv {column_rows model_rows} {
    if {[llength $column_rows] != [llength $model_rows] || [llength $column_rows] == 0} {
        error "[llength $column_rows] column rows against [llength $model_rows] model rows"
    }
    set pairs {}
    foreach column $column_rows modelled $model_rows {
        lassign $modelled reset signal outp outn
        if {abs($reset - [dict get $column reset]) > 1e-6 || abs($signal - [dict get $column signal]) > 1e-6} {
            error "row [dict get $column number] reached the model with other column levels"
        }
        lappend pairs [list [expr {[dict get $column outp] - [dict get $column outn]}] [expr {$outp - $outn}]]
    }
    return [measure::worst_difference_mv $pairs]
}

# Gain error at full scale in mV, (gain - 1) times full scale, from a row
# at no swing and a row at full scale
proc model::gain_error_mv {zero_row full_row} {
    variable full_scale
    lassign $zero_row zero_reset zero_signal zero_outp zero_outn
    lassign $full_row full_reset full_signal full_outp full_outn
    set swing [expr {($full_reset - $full_signal) - ($zero_reset - $zero_signal)}]
    if {abs($swing - $full_scale) > 1e-6} {
        error [format "the full-scale row swings %.6g V, not %.6g V" $swing $full_scale]
    }
    set output [expr {($full_outp - $full_outn) - ($zero_outp - $zero_outn)}]
    return [expr {($output / $swing - 1.0) * $full_scale * 1000.0}]
}

# Input-referred rms noise in uV of model rows at one level, about their mean
proc model::noise_uv {rows gain} {
    if {[llength $rows] < 100} {
        error "[llength $rows] rows are too few for a noise figure"
    }
    if {!($gain > 0.0)} {
        error "the gain is not positive"
    }
    set outputs [lmap row $rows {expr {[lindex $row 2] - [lindex $row 3]}}]
    set mean [expr {[tcl::mathop::+ {*}$outputs] / [llength $outputs]}]
    set sum 0.0
    foreach output $outputs {
        set sum [expr {$sum + ($output - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $outputs] - 1)) / $gain * 1e6}]
}

# Compile the model with its testbench and the sequencer's RTL. The kit's
# functional cell models are given as libraries, so that the RTL can
# instantiate kit cells such as the clock gate. Icarus takes a module from
# them only where no source defines it.
proc model::compile {root folder} {
    set image [file join $folder sawcol_model.vvp]
    set sources [concat [list [file join $root model sawcol_model.sv] [file join $root model sawcol_model_tb.sv]] \
        [lsort [glob -directory [file join $root rtl] *.sv]]]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set libraries {}
    foreach name {primitives.v sky130_fd_sc_hd.v} {
        set path [file join $cells $name]
        if {![file readable $path]} {
            error "the kit's cell models $path are missing"
        }
        lappend libraries -l $path
    }
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sawcol_model_tb -o $image {*}$sources {*}$libraries 2>@1} message]} {
        error "the model does not compile: $message"
    }
    return $image
}

# Run the model over column levels and return its rows
proc model::run {image folder name parameters_path levels {options {}}} {
    set levels_path [file join $folder model_${name}_levels.dat]
    set out_path [file join $folder model_${name}_rows.dat]
    write_levels $levels_path $levels
    file delete $out_path
    progress "running the model: $name, [llength $levels] rows"
    if {[catch {exec vvp -n $image +params=$parameters_path +levels=$levels_path +out=$out_path {*}$options 2>@1} output]} {
        error "the model run $name failed: $output"
    }
    if {[regexp -nocase {fatal|error} $output]} {
        error "the model run $name failed: $output"
    }
    return [read_model_rows $out_path [llength $levels]]
}

# Start a deck in the background, its log in the run folder. The pipe is
# opened for writing only because ngspice's output goes to the log.
proc model::start_deck {name text folder} {
    set deck [file join $folder $name.sp]
    measure::write_file $deck $text
    progress "running $name.sp"
    variable running
    set channel [open |[list ngspice -b $deck >& [file join $folder $name.log]] w]
    dict set running $name $channel
    return [list $name $channel [clock milliseconds]]
}

# Wait for a deck and fail on any error in its log
proc model::finish_deck {job folder} {
    variable running
    lassign $job name channel start
    set failed [catch {close $channel} message]
    dict unset running $name
    set log [file join $folder $name.log]
    set errors [smallsignal::log_errors [measure::read_file $log]]
    if {$failed} {
        lappend errors "ngspice exited with an error ($message)"
    }
    if {[llength $errors] > 0} {
        foreach line [lrange $errors 0 4] {
            puts stderr "model: $name.log: $line"
        }
        error "$name failed, see $log"
    }
    progress [format "%s finished in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc model::simulate {name text folder} {
    finish_deck [start_deck $name $text $folder] $folder
}

proc model::environment {} {
    set values {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        dict set values $name $::env($name)
    }
    return $values
}

proc model::main {} {
    variable full_scale
    variable noise_rows
    variable seed
    set settings [environment]
    set root [pwd]
    set folder [file normalize [dict get $settings SIGNOFF_DIR]]
    set header [file normalize [dict get $settings SIGNOFF_HEADER]]
    set netlist [file normalize [dict get $settings SIGNOFF_NETLIST]]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "corner"}]
    progress "model bench at $corner, slow mode"
    file mkdir $folder
    cd $folder
    foreach old [glob -nocomplain -directory $folder *.dat model_*.sp model_*.log] {
        file delete $old
    }
    set core [smallsignal::core_kind [measure::read_file $netlist]]
    progress "core in the netlist: $core"

    # Start the column over the ramp, the longest run
    set text [smallsignal::deck [file join $root benches model_ramp.sp] $root $header $netlist {} $core]
    set ramp [start_deck model_ramp [smallsignal::link_cosim $text $folder] $folder]

    # Run the blocks one at a time beside it
    set text [smallsignal::deck [file join $root benches model_caps.sp] $root $header $netlist {} $core]
    simulate model_caps $text $folder
    set capacitors [capacitances [measure::read_records [file join $folder caps.dat]]]
    dict for {name value} $capacitors {
        progress [format "%s %.4f pF" $name [expr {$value * 1e12}]]
    }

    set text [smallsignal::deck [file join $root benches model_ota.sp] $root $header $netlist]
    simulate model_ota $text $folder
    set loop [loop_rows [smallsignal::read_table [file join $folder ota_loop.dat] 4]]
    set ota [ota_parameters [measure::read_records [file join $folder ota.dat]] $loop]
    progress [format "OTA: %.1f dB, %.1f kHz, %.4f V/us, offset %.3g uV" \
        [expr {20.0 * log10([dict get $ota a0])}] [expr {[dict get $ota gbw] / 1e3}] \
        [expr {[dict get $ota slew] / 1e6}] [expr {[dict get $ota vos] * 1e6}]]

    set text [smallsignal::deck [file join $root benches model_offset.sp] $root $header $netlist {} $core]
    simulate model_offset [smallsignal::link_cosim $text $folder] $folder
    set parameters [dict merge $capacitors $ota]
    set held_rows [read_rows [file join $folder rows.dat]]
    set parameters [dict merge $parameters [offsets $parameters $held_rows 0.9]]
    file rename -force [file join $folder rows.dat] [file join $folder column_held.dat]

    # Noise estimate in slow mode, from the project's noise bench
    set noise_folder [file join $folder noise]
    file mkdir $noise_folder
    set noise_header [file join $folder header_slow.spice]
    measure::write_file $noise_header "[measure::read_file $header]\n.param fast=0\n"
    progress "running the noise bench in slow mode"
    cd $root
    set failed [catch {exec env SIGNOFF_DIR=$noise_folder SIGNOFF_HEADER=$noise_header SIGNOFF_FAST=0 \
        tclsh [file join $root benches smallsignal.tcl] noise 2>@1} output]
    cd $folder
    measure::write_file [file join $noise_folder noise_bench.log] $output
    if {$failed} {
        error "the noise bench failed, see [file join $noise_folder noise_bench.log]"
    }
    set noise [noise_figures $output]
    set parameters [dict merge $parameters [noise_parameters $noise]]
    progress [format "noise: column samples %.0f uV, Y output %.0f uV, held inputs %.0f uV, total %.0f uV" \
        [dict get $noise column_samples_uv] [dict get $noise y_output_uv] [dict get $noise az_held_uv] [dict get $noise vn_in_uv]]

    set parameters_path [file join $folder model_params.dat]
    write_parameters $parameters_path $parameters

    # Wait for the column
    finish_deck $ramp $folder
    set column_rows [read_rows [file join $folder rows.dat]]
    file rename -force [file join $folder rows.dat] [file join $folder column_ramp.dat]

    # Run the model silent over the ramp, then a row held and a row at full
    # scale. The transistors make no noise in a transient, so the model
    # must not either when the two are compared.
    set image [compile $root $folder]
    set levels [lmap row $column_rows {list [dict get $row reset] [dict get $row signal]}]
    set reference [dict get [lindex $column_rows 0] reset]
    lappend levels [list $reference $reference] [list $reference [expr {$reference - $full_scale}]]
    set model_rows [run $image $folder ramp $parameters_path $levels {+silent}]
    set count [llength $column_rows]
    set agreement [agreement_mv $column_rows [lrange $model_rows 0 [expr {$count - 1}]]]
    set zero_row [lindex $model_rows $count]
    set full_row [lindex $model_rows [expr {$count + 1}]]
    foreach column $column_rows modelled [lrange $model_rows 0 [expr {$count - 1}]] {
        progress [format "row %d: swing %.3f mV, column %.4f mV, model %.4f mV" [dict get $column number] \
            [expr {([dict get $column reset] - [dict get $column signal]) * 1e3}] \
            [expr {([dict get $column outp] - [dict get $column outn]) * 1e3}] \
            [expr {([lindex $modelled 2] - [lindex $modelled 3]) * 1e3}]]
    }

    # Run the model with its noise at one level
    set gain [expr {[gain_error_mv $zero_row $full_row] / ($full_scale * 1000.0) + 1.0}]
    set noisy [run $image $folder noise $parameters_path [lrepeat $noise_rows [list $reference $reference]] [list +seed=$seed]]

    # Parameters and figures
    foreach name {c_r c_s c_fp c_fn} {
        figure ${name}_ff [expr {[dict get $parameters $name] * 1e15}]
    }
    figure ota_a0_db [expr {20.0 * log10([dict get $parameters a0])}]
    figure ota_gbw_khz [expr {[dict get $parameters gbw] / 1e3}]
    figure ota_slew_v_per_us [expr {[dict get $parameters slew] / 1e6}]
    figure ota_vos_uv [expr {[dict get $parameters vos] * 1e6}]
    figure injection_mv [expr {[dict get $parameters injection] * 1e3}]
    figure cm_offset_mv [expr {[dict get $parameters cm_offset] * 1e3}]
    foreach name {noise_r noise_s noise_az} {
        figure ${name}_uv [expr {[dict get $parameters $name] * 1e6}]
    }
    figure gain_error_mv [gain_error_mv $zero_row $full_row]
    figure offset_mv [expr {([lindex $zero_row 2] - [lindex $zero_row 3]) * 1e3}]
    figure vn_in_uv [noise_uv $noisy $gain]
    figure agree_mv $agreement
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"

        # Stop the decks that this bench started
        dict for {name channel} $model::running {
            foreach process [pid $channel] {
                catch {exec kill $process}
            }
        }
        exit 1
    }
}
