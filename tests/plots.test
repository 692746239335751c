# Datasheet plot tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {plot_inl plot_settling plot_noise plot_phases} {
    source [file join $root doc scripts $script.tcl]
}
set spec [file join $root tests cases plots spec]
set limits [file join $root tests cases plots limits.toml]

proc near {values expected {tolerance 1e-9}} {
    foreach value $values wanted $expected {
        if {abs($value - $wanted) > $tolerance} { return 0 }
    }
    return 1
}

# Build a spec folder holding one run of a bench with the given files
proc one_run {bench files} {
    set folder [makeDirectory plot_case]
    file delete -force [file join $folder $bench]
    set run [file join $folder $bench tt_27C_1v80_fast_1_temp_85]
    file mkdir $run
    foreach {name text} $files {
        measure::write_file [file join $run $name] $text
    }
    return $folder
}

# INL
test inl-deviation {a point 0.5 mV above the end-point line reads +0.5 and one below reads negative} -body {
    set deviations [plot_inl::deviations {{0.35 0.35} {0.0 0.0} {0.2 0.2005} {0.1 0.0998}}]
    near [concat {*}$deviations] {0 0 100 -0.2 200 0.5 350 0} 1e-9
} -result 1

test inl-deviation-gain {a pure gain error leaves no deviation} -body {
    near [lmap point [plot_inl::deviations {{0.0 0.0} {0.175 0.1715} {0.35 0.343}}] { lindex $point 1 }] {0 0 0}
} -result 1

test inl-case {the case's points are read in order of swing} -body {
    lmap point [plot_inl::points [file join $spec inl tt_27C_1v80]] { lindex $point 0 }
} -result {0.0 0.1 0.2 0.35}

test inl-missing {no inl run fails} -body {
    set folder [makeDirectory plot_case]
    plot_inl::main $folder [file join $folder out.png] [file join $folder work]
} -cleanup {
    removeDirectory plot_case
} -returnCodes error -match glob -result {no run of bench inl under *}

test inl-missing-file {an inl run without its data fails} -body {
    set folder [one_run inl {run.log ""}]
    plot_inl::main $folder [file join $folder out.png] [file join $folder work]
} -cleanup {
    removeDirectory plot_case
} -returnCodes error -match glob -result {*inl.dat is missing}

test inl-garbled {a garbled point fails} -body {
    set folder [one_run inl {inl.dat "point 0.0 0.0\npoint 0.1 x\npoint 0.35 0.35\n"}]
    plot_inl::main $folder [file join $folder out.png] [file join $folder work]
} -cleanup {
    removeDirectory plot_case
} -returnCodes error -match glob -result {*'x' is not a number}

test inl-draws {the case draws a PNG} -body {
    set folder [makeDirectory plot_case]
    plot_inl::main $spec [file join $folder inl.png] [file join $folder work]
    expr {[file size [file join $folder inl.png]] > 1000}
} -cleanup {
    removeDirectory plot_case
} -result 1

# Settling
test settle-windows {only whole Y phases count} -body {
    set rows {{0 0 0 1.8} {1 0 0 0} {2 0 0 1.8} {3 0 0 1.8} {4 0 0 0} {5 0 0 1.8}}
    plot_settling::y_windows $rows
} -result {{2 3}}

test settle-no-window {a waveform without a whole Y fails} -body {
    plot_settling::y_windows {{0 0 0 0} {1 0 0 1.8}}
} -returnCodes error -result {the waveform holds no whole Y phase}

test settle-nearest {the window nearest full scale is chosen whatever the order} -body {
    set rows {{0 0.1 0 1.8} {1 0.1 0 0} {2 0.36 0 1.8} {3 0.36 0 0} {4 0.45 0 1.8} {5 0.45 0 0}}
    list [plot_settling::nearest_window $rows {{0 0} {2 2} {4 4}} 0.35] \
        [plot_settling::nearest_window $rows {{4 4} {2 2} {0 0}} 0.35]
} -result {{2 2} {2 2}}

test settle-trace {time starts at Y, output and distance in mV} -body {
    set rows [sheet::read_columns [file join $spec column tt_27C_1v80 wave.dat] {time vout v(col) v(y)}]
    set trace [plot_settling::trace $rows [plot_settling::nearest_window $rows [plot_settling::y_windows $rows] 0.35]]
    near [concat {*}$trace] {0 100 250 1 300 50 2 350 0}
} -result 1

test settle-missing {a column run without its waveform fails} -body {
    set folder [one_run column {run.log ""}]
    plot_settling::main $folder [file join $folder out.png] [file join $folder work]
} -cleanup {
    removeDirectory plot_case
} -returnCodes error -match glob -result {*wave.dat is missing}

test settle-garbled {a waveform with other columns fails} -body {
    set folder [one_run column {wave.dat "time vout v(y)\n0 0 0\n1 0 1.8\n"}]
    plot_settling::main $folder [file join $folder out.png] [file join $folder work]
} -cleanup {
    removeDirectory plot_case
} -returnCodes error -match glob -result {*columns are 'time vout v(y)'*}

test settle-draws {the case draws a PNG} -body {
    set folder [makeDirectory plot_case]
    plot_settling::main $spec [file join $folder settle.png] [file join $folder work]
    expr {[file size [file join $folder settle.png]] > 1000}
} -cleanup {
    removeDirectory plot_case
} -result 1

# Noise
test noise-figures {the three terms and the printed total} -body {
    plot_noise::figures [file join $spec noise tt_27C_1v80_fast_1_temp_85]
} -result {300.0 200.0 400.0 538.516}

test noise-label {a run folder gives corner, mode and temperature} -body {
    list [plot_noise::label tt_27C_1v80_fast_1_temp_85] [plot_noise::label ss_m10C_1v62_fast_0_temp_85]
} -result {{tt_27C_1v80 fast 85C} {ss_m10C_1v62 slow 85C}}

test noise-label-garbled {a folder that names no mode fails} -body {
    plot_noise::label tt_27C_1v80
} -returnCodes error -match glob -result {run folder tt_27C_1v80 names no corner*}

test noise-limits {both noise rows are found, binding row first} -body {
    plot_noise::limits $limits
} -result {{noise 300.0} {noise_stretch 200.0}}

test noise-missing-total {a run whose log prints no total fails} -body {
    set folder [one_run noise {noise.dat "noise.y_output 1\nnoise.az_held 1\nnoise.column_samples 1\n" command.log "smallsignal: pass1 failed\n"}]
    plot_noise::main $folder [file join $folder out.png] [file join $folder work] $limits
} -cleanup {
    removeDirectory plot_case
} -returnCodes error -match glob -result {*gives no single total vn_in_uv}

test noise-missing-term {a run without one of its terms fails} -body {
    set folder [one_run noise {noise.dat "noise.y_output 1\nnoise.column_samples 1\n" command.log "vn_in_uv = 1.4\n"}]
    plot_noise::main $folder [file join $folder out.png] [file join $folder work] $limits
} -cleanup {
    removeDirectory plot_case
} -returnCodes error -result {no 'noise.az_held' record}

test noise-missing {no noise run fails} -body {
    set folder [makeDirectory plot_case]
    plot_noise::main $folder [file join $folder out.png] [file join $folder work] $limits
} -cleanup {
    removeDirectory plot_case
} -returnCodes error -match glob -result {no run of bench noise under *}

test noise-draws {the case draws a PNG} -body {
    set folder [makeDirectory plot_case]
    plot_noise::main $spec [file join $folder noise.png] [file join $folder work] $limits
    expr {[file size [file join $folder noise.png]] > 1000}
} -cleanup {
    removeDirectory plot_case
} -result 1

# Phases
proc trace_line {clock levels} {
    return "trace $clock [join $levels { }]"
}

test phases-garbled {a trace line with a level missing fails} -body {
    plot_phases::read_trace "trace 1 0 0 0 0 0 1 0 0 0\n"
} -returnCodes error -match glob -result {garbled trace line*}

test phases-no-trace {a run that prints no trace fails} -body {
    plot_phases::read_trace "VCD info: nothing\n"
} -returnCodes error -result {the sequencer printed no trace}

test phases-one-rise {a trace with one rise of RS holds no whole row} -body {
    set text [join [list [trace_line 1 {0 0 0 0 0 1 0 0 0 1}] [trace_line 2 {1 0 0 0 0 1 0 0 0 1}]] \n]
    plot_phases::row [plot_phases::read_trace $text]
} -returnCodes error -result {RS rises 1 times, a whole row needs two}

test phases-unknown {an unknown level inside the row fails} -body {
    set lines {}
    for {set clock 0} {$clock < 200} {incr clock} {
        set rs [expr {$clock % 80 == 5 ? 1 : 0}]
        set y [expr {$clock == 100 ? "x" : 0}]
        lappend lines [trace_line $clock [list $rs 0 0 0 $y 1 0 0 0 1]]
    }
    plot_phases::row [plot_phases::read_trace [join $lines \n]]
} -returnCodes error -match glob -result {unknown level at tick *}

test phases-rtl {the RTL's row has the phases of the sequencer's table} -body {
    set folder [makeDirectory plot_case]
    set row [plot_phases::row [plot_phases::read_trace [plot_phases::simulate $folder $root]]]
    lmap name {rs r tg s y smp az} { plot_phases::spans $row $name }
} -cleanup {
    removeDirectory plot_case
} -result {{{1 8} {81 82}} {{10 21}} {{23 30}} {{32 43}} {{46 65}} {{46 64}} {{-1 44} {67 82}}}

cleanupTests
