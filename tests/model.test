# Column model bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_bench.tcl]
set cases [file join $root tests cases model]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case_records {name} {
    measure::read_records [file join $::cases $name]
}

proc read_case {name} {
    measure::read_file [file join $::cases $name]
}

# Loop gain of two poles, T0 1000 at 1 kHz and 1 MHz, in wrdata's columns.
# Its crossover is 786.15 kHz.
proc two_pole_table {} {
    set rows {}
    for {set exponent 0.0} {$exponent <= 8.0} {set exponent [expr {$exponent + 0.05}]} {
        set f [expr {10.0 ** $exponent}]
        set a [expr {$f / 1e3}]
        set b [expr {$f / 1e6}]
        set denominator_real [expr {1.0 - $a * $b}]
        set denominator_imaginary [expr {$a + $b}]
        set magnitude [expr {$denominator_real ** 2 + $denominator_imaginary ** 2}]
        lappend rows [list $f [expr {1000.0 * $denominator_real / $magnitude}] \
            $f [expr {-1000.0 * $denominator_imaginary / $magnitude}]]
    }
    return $rows
}

# Ideal parameters: equal capacitors, a very large gain, no offset or noise
proc ideal {args} {
    dict merge {c_r 1e-12 c_s 1e-12 c_fp 1e-12 c_fn 1e-12 a0 1e9 gbw 1e6 slew 1e6
        vos 0.0 injection 0.0 cm_offset 0.0 noise_r 0.0 noise_s 0.0 noise_az 0.0} $args
}

# Column row as the bench reads it
proc column_row {number reset signal outp outn} {
    dict create number $number reset $reset signal $signal outp $outp outn $outn
}

# Capacitors

test caps-known {capacitance from the leading current, each by name} -body {
    set values [model::capacitances [case_records caps_good.dat]]
    lmap name {c_r c_s c_fn c_fp} {format %.4g [expr {[dict get $values $name] * 1e12}]}
} -result {1 1 2 0.5}

test caps-reversed {a lagging current fails} -body {
    model::capacitances [case_records caps_reversed.dat]
} -returnCodes error -match glob -result {*no leading current*}

test caps-lossy {a current with a large real part fails} -body {
    model::capacitances [case_records caps_lossy.dat]
} -returnCodes error -match glob -result {*loss*}

test caps-missing {a capacitor that is not recorded fails} -body {
    model::capacitances [case_records caps_missing.dat]
} -returnCodes error -match glob -result {*vinp_fp*}

test caps-garbled {a garbled current fails} -body {
    model::capacitances [case_records caps_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

# OTA

test ota-slew-known {slew rate of the slower edge, 0.14 V in 2 us} -body {
    format %.6g [model::slew_rate [case_records ota_good.dat]]
} -result 70000

test ota-slew-both-orders {the slower edge is picked whichever it is} -body {
    set records [dict create rise {{1e-6 2e-6}} fall {{3.1e-5 3.3e-5}} step {{0.35 0.0}}]
    set falling [model::slew_rate $records]
    dict set records rise {{1e-6 3e-6}}
    dict set records fall {{3.1e-5 3.2e-5}}
    list [format %.6g $falling] [format %.6g [model::slew_rate $records]]
} -result {70000 70000}

test ota-slew-swapped {60 percent before 20 percent fails} -body {
    model::slew_rate [case_records ota_swapped.dat]
} -returnCodes error -match glob -result {*rise passes 60 percent before 20*}

test ota-slew-half-step {a step of half the size fails} -body {
    model::slew_rate [case_records ota_half_step.dat]
} -returnCodes error -match glob -result {*not 0.35 V*}

test ota-parameters-known {gain, crossover and offset of a known loop} -body {
    set ota [model::ota_parameters [case_records ota_good.dat] [model::loop_rows [two_pole_table]]]
    list [near [dict get $ota a0] 1000.0 0.5] [near [dict get $ota gbw] 786151.0 3000.0] \
        [format %.6g [expr {[dict get $ota vos] * 1e3}]]
} -result {1 1 1.001}

test ota-loop-rows-mismatch {parts that disagree on frequency fail} -body {
    model::loop_rows {{1 1000 1 -1} {10 900 20 -100}}
} -returnCodes error -match glob -result {*disagree on frequency*}

# Column rows

test rows-known {rows of a column run} -body {
    set rows [model::read_rows [file join $cases rows_good.dat]]
    list [llength $rows] [dict get [lindex $rows 1] number] [dict get [lindex $rows 1] signal]
} -result {2 6 0.55}

test rows-s-first {S falling before R fails} -body {
    model::read_rows [file join $cases rows_s_first.dat]
} -returnCodes error -match glob -result {*row 2 are out of order*}

test rows-backwards {rows out of time order fail} -body {
    model::read_rows [file join $cases rows_backwards.dat]
} -returnCodes error -match glob -result {*row 2 are out of order*}

test rows-truncated {a short row fails} -body {
    model::read_rows [file join $cases rows_truncated.dat]
} -returnCodes error -match glob -result {*7 values, expected 8*}

test rows-garbled {a row with nan fails} -body {
    model::read_rows [file join $cases rows_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test rows-missing {a missing file fails} -body {
    model::read_rows [file join $cases no_such_rows.dat]
} -returnCodes error -match glob -result {*missing*}

# Equations and offsets

test transfer-unity {equal capacitors and a large gain pass the difference} -body {
    format %.6f [model::transfer [ideal] 0.35]
} -result 0.350000

test transfer-short-sample {three quarters of C_S give 2 x 0.75 / 1.75} -body {
    format %.6f [model::transfer [ideal c_s 0.75e-12] 0.35]
} -result 0.300000

test transfer-finite-gain {finite gain and offset, (G dv + 2 Vos / A) / (1 + 2 / A)} -body {
    format %.9f [model::transfer [ideal a0 1000.0 vos 1e-3] 0.1]
} -result [format %.9f [expr {(0.1 + 2e-6) / 1.002}]]

test offsets-known {injection and common mode of held rows} -body {
    set rows [list [column_row 2 0.9 0.9 0.9106 0.9094] [column_row 3 0.9 0.9 0.9108 0.9092]]
    set result [model::offsets [ideal] $rows 0.9]
    list [format %.4f [expr {[dict get $result injection] * 1e3}]] [format %.4f [expr {[dict get $result cm_offset] * 1e3}]]
} -result {1.4000 10.0000}

test offsets-swing {a held row's own swing is not injection} -body {
    set rows [list [column_row 2 0.9 0.8999 0.91055 0.90945]]
    format %.4f [expr {[dict get [model::offsets [ideal] $rows 0.9] injection] * 1e3}]
} -result 1.0000

test offsets-none {no held rows fails} -body {
    model::offsets [ideal] {} 0.9
} -returnCodes error -result {no held rows}

# Noise

test noise-figures-known {noise terms from the noise bench's output} -body {
    set figures [model::noise_figures [read_case noise_good.log]]
    list [dict get $figures y_output_uv] [dict get $figures az_held_uv] [dict get $figures column_samples_uv]
} -result {300 400 400}

test noise-figures-missing {a missing term fails} -body {
    model::noise_figures [read_case noise_missing.log]
} -returnCodes error -match glob -result {*no az_held_uv*}

test noise-figures-twice {a term printed twice fails} -body {
    model::noise_figures [read_case noise_twice.log]
} -returnCodes error -match glob -result {*column_samples_uv twice*}

test noise-figures-garbled {a term printed as nan fails} -body {
    model::noise_figures [read_case noise_garbled.log]
} -returnCodes error -match glob -result {*az_held_uv as 'nan'*}

test noise-parameters-known {column term split over two samples, OTA terms held at AZ} -body {
    set noise [model::noise_parameters {column_samples_uv 400 y_output_uv 300 az_held_uv 400}]
    lmap name {noise_r noise_s noise_az} {format %.2f [expr {[dict get $noise $name] * 1e6}]}
} -result {282.84 282.84 500.00}

# Parameter files

test parameters-round-trip {parameters written and read back} -setup {
    set path [makeFile {} model_params_round_trip.dat]
} -body {
    model::write_parameters $path [ideal a0 12345.0]
    dict get [model::read_parameters $path] a0
} -cleanup {
    removeFile model_params_round_trip.dat
} -result 12345.0

test parameters-unset {a parameter that is not set fails} -body {
    model::write_parameters /dev/null [dict remove [ideal] slew]
} -returnCodes error -result {model parameter slew is not set}

test parameters-extra {a parameter file with a foreign name fails} -setup {
    set path [makeFile {} model_params_extra.dat]
} -body {
    model::write_parameters $path [ideal]
    set channel [open $path a]
    puts $channel "gain 2.0"
    close $channel
    model::read_parameters $path
} -cleanup {
    removeFile model_params_extra.dat
} -returnCodes error -match glob -result {*does not take*}

# Agreement, gain error and noise of model rows

test agreement-known {worst difference over the rows, in mV} -body {
    set column [list [column_row 2 0.9 0.9 0.9 0.9] [column_row 6 0.9 0.55 1.075 0.725]]
    set modelled {{0.9 0.9 0.90005 0.89995} {0.9 0.55 1.07515 0.72485}}
    format %.4f [model::agreement_mv $column $modelled]
} -result 0.3000

test agreement-both-orders {the worst row is found first or last} -body {
    set column [list [column_row 2 0.9 0.9 0.9 0.9] [column_row 6 0.9 0.55 1.075 0.725]]
    set modelled {{0.9 0.9 0.90005 0.89995} {0.9 0.55 1.07515 0.72485}}
    list [format %.4f [model::agreement_mv $column $modelled]] \
        [format %.4f [model::agreement_mv [lreverse $column] [lreverse $modelled]]]
} -result {0.3000 0.3000}

test agreement-swapped-outputs {a model with its outputs swapped disagrees by twice the output} -body {
    set column [list [column_row 6 0.9 0.55 1.075 0.725]]
    format %.1f [model::agreement_mv $column {{0.9 0.55 0.725 1.075}}]
} -result 700.0

test agreement-levels {a row that reached the model with other levels fails} -body {
    model::agreement_mv [list [column_row 6 0.9 0.55 1.075 0.725]] {{0.9 0.56 1.075 0.725}}
} -returnCodes error -match glob -result {*other column levels*}

test agreement-count {unequal row counts fail} -body {
    model::agreement_mv [list [column_row 6 0.9 0.55 1.075 0.725]] {}
} -returnCodes error -match glob -result {1 column rows against 0 model rows}

test gain-error-known {gain error at full scale in mV} -body {
    format %.4f [model::gain_error_mv {0.9 0.9 0.90005 0.89995} {0.9 0.55 1.07475 0.72535}]
} -result -0.7000

test gain-error-double {a gain of two reads as 350 mV} -body {
    format %.4f [model::gain_error_mv {0.9 0.9 0.9 0.9} {0.9 0.55 1.25 0.55}]
} -result 350.0000

test gain-error-sign {inverted outputs read as -700 mV} -body {
    format %.4f [model::gain_error_mv {0.9 0.9 0.9 0.9} {0.9 0.55 0.725 1.075}]
} -result -700.0000

test gain-error-scale {a full-scale row at another swing fails} -body {
    model::gain_error_mv {0.9 0.9 0.9 0.9} {0.9 0.6 1.05 0.75}
} -returnCodes error -match glob -result {*not 0.35 V*}

test noise-known {rms of alternating rows about their mean} -body {
    set rows {}
    for {set index 0} {$index < 1000} {incr index} {
        set half [expr {$index % 2 ? 0.0005 : -0.0005}]
        lappend rows [list 0.9 0.9 [expr {0.9 + $half}] [expr {0.9 - $half}]]
    }
    list [format %.2f [model::noise_uv $rows 1.0]] [format %.2f [model::noise_uv $rows 2.0]]
} -result {1000.50 500.25}

test noise-few-rows {a handful of rows fails} -body {
    model::noise_uv [lrepeat 10 {0.9 0.9 0.9 0.9}] 1.0
} -returnCodes error -match glob -result {*too few*}

# The model itself in Icarus

set scratch [makeDirectory model_runs]
set image [model::compile $root $scratch]

proc run_model {name parameters levels {options {}}} {
    set path [file join $::scratch $name.params]
    model::write_parameters $path $parameters
    model::run $::image $::scratch $name $path $levels $options
}

proc outputs_mv {rows} {
    lmap row $rows {format %.4f [expr {([lindex $row 2] - [lindex $row 3]) * 1e3}]}
}

test model-unity {equal capacitors and a large gain give the difference} -body {
    outputs_mv [run_model unity [ideal] {{0.9 0.9} {0.9 0.55} {1.0 0.9}}]
} -result {0.0000 350.0000 100.0000}

test model-short-sample {three quarters of C_S scale the output by 0.857} -body {
    outputs_mv [run_model short [ideal c_s 0.75e-12] {{0.9 0.55}}]
} -result 300.0000

test model-finite-gain {residue 2 (Vos - Vout) / A and the injection} -body {
    outputs_mv [run_model gain [ideal a0 1000.0 vos 1e-3 injection 0.5e-3] {{0.9 0.8}}]
} -result [format %.4f [expr {((0.1 + 2e-6) / 1.002 + 0.5e-3) * 1e3}]]

test model-slewing {a slow slew rate leaves the output 95 us of slewing short} -body {
    outputs_mv [run_model slewing [ideal slew 1e3] {{0.9 0.55}}]
} -result 95.0000

test model-settling {single-pole settling: 0.35 V less 0.35 exp(-95 us / tau)} -body {
    set tau [expr {1.0 / (2.0 * acos(-1.0) * 0.5 * 2e4)}]
    set expected [expr {0.35 * (1.0 - exp(-95e-6 / $tau)) * 1e3}]
    expr {abs([lindex [outputs_mv [run_model settling [ideal gbw 2e4] {{0.9 0.55}}]] 0] - $expected) < 0.01}
} -result 1

test model-common-mode {outputs around vcm plus the common-mode offset} -body {
    set row [lindex [run_model common [ideal cm_offset 0.01] {{0.9 0.55}}] 0]
    format %.4f [expr {([lindex $row 2] + [lindex $row 3]) / 2.0}]
} -result 0.9100

test model-noise {seeded noise of 1 mV on the R sample reads about 1 mV} -body {
    set rows [run_model noisy [ideal noise_r 1e-3] [lrepeat 800 {0.9 0.9}] {+seed=5}]
    set again [run_model noisy_again [ideal noise_r 1e-3] [lrepeat 800 {0.9 0.9}] {+seed=5}]
    list [near [model::noise_uv $rows 1.0] 1000.0 80.0] [expr {$rows eq $again}]
} -result {1 1}

test model-silent {no noise with +silent} -body {
    set rows [run_model silent [ideal noise_r 1e-3 noise_az 1e-3] [lrepeat 3 {0.9 0.9}] {+silent}]
    outputs_mv $rows
} -result {0.0000 0.0000 0.0000}

test model-missing-parameter {a parameter file without the slew rate fails} -body {
    set path [file join $scratch missing.params]
    model::write_parameters $path [ideal]
    set text [measure::read_file $path]
    regsub -line {^slew .*$\n} $text {} text
    measure::write_file $path $text
    model::run $image $scratch missing $path {{0.9 0.9}}
} -returnCodes error -match glob -result {*slew is missing*}

removeDirectory model_runs
cleanupTests
