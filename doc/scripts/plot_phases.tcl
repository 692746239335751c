# Phase timing diagram from the sequencer RTL

source [file join [file dirname [file normalize [info script]]] sheet_data.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tb seq_bench.tcl]

namespace eval plot_phases {
    variable signals {rs tg r s y az c1 c2 smp spd}
    variable shown {rs r tg s az y smp c1 c2}

    # Clock the sequencer in fast mode at 4 MHz and print its phases at
    # every falling clock edge, half a period after they change.
    variable testbench {// Phase trace of the sequencer

`timescale 1ns / 1ps

module phase_trace;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fast = 1'b1;
  wire rs, tg, r, s, y, az, c1, c2, spd, smp;
  int edges = 0;

  sawcol_seq dut (
      .clk(clk), .rst_n(rst_n), .fast(fast),
      .rs(rs), .tg(tg), .r(r), .s(s), .y(y), .az(az),
      .c1(c1), .c2(c2), .spd(spd), .smp(smp)
  );

  always #125 clk = ~clk;

  always @(posedge clk) edges++;

  always @(negedge clk)
    $display("trace %0d %b %b %b %b %b %b %b %b %b %b", edges, rs, tg, r, s, y, az, c1, c2, smp, spd);

  initial begin
    repeat (20) @(posedge clk);
    rst_n = 1'b1;
    repeat (300) @(posedge clk);
    $finish;
  end
endmodule
}
}

# Trace lines of the testbench as a list of clock count and levels
proc plot_phases::read_trace {text} {
    variable signals
    set samples {}
    foreach line [split $text \n] {
        if {![string match "trace *" $line]} continue
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $words] != [llength $signals] + 1 || ![string is integer -strict [lindex $words 0]]} {
            error "garbled trace line '$line'"
        }
        foreach level [lrange $words 1 end] {
            if {$level ni {0 1 x z}} {
                error "garbled trace line '$line'"
            }
        }
        lappend samples $words
    }
    if {[llength $samples] == 0} {
        error "the sequencer printed no trace"
    }
    return $samples
}

# One row of samples, from the tick before RS rises the second time after
# reset, so the row starts clean, with every level known. Each sample
# becomes a dict of tick and levels.
proc plot_phases::row {samples} {
    variable signals
    set column [expr {[lsearch $signals rs] + 1}]
    set rises {}
    set previous ""
    set index 0
    foreach sample $samples {
        set level [lindex $sample $column]
        if {$previous eq "0" && $level eq "1"} {
            lappend rises $index
        }
        set previous $level
        incr index
    }
    if {[llength $rises] < 2} {
        error "RS rises [llength $rises] times, a whole row needs two"
    }
    set first [expr {[lindex $rises 1] - 2}]
    set last [expr {$first + 83}]
    if {$last >= [llength $samples]} {
        error "the trace ends before the row does"
    }

    set row {}
    set tick -1
    foreach sample [lrange $samples $first $last] {
        set levels [lrange $sample 1 end]
        if {[lsearch -regexp $levels {[xz]}] >= 0} {
            error "unknown level at tick $tick of the row"
        }
        set entry [dict create tick $tick]
        foreach name $signals level $levels {
            dict set entry $name $level
        }
        lappend row $entry
        incr tick
    }
    return $row
}

# First and last tick of every high stretch of one phase
proc plot_phases::spans {row name} {
    set spans {}
    set start ""
    foreach entry $row {
        set tick [dict get $entry tick]
        if {[dict get $entry $name]} {
            if {$start eq ""} { set start $tick }
            set end $tick
        } elseif {$start ne ""} {
            lappend spans [list $start $end]
            set start ""
        }
    }
    if {$start ne ""} { lappend spans [list $start $end] }
    return $spans
}

proc plot_phases::simulate {work root} {
    variable testbench
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    file mkdir $work
    set source [file join $work phase_trace.sv]
    measure::write_file $source $testbench
    set program [file join $work phase_trace.vvp]
    # The sequencer's clock gates are the kit's cells, read as libraries
    exec iverilog -g2012 -s phase_trace -o $program $source [file join $root rtl sawcol_seq.sv] \
        {*}[seq_bench::cell_library] 2>@1
    return [exec vvp -n $program]
}

proc plot_phases::main {work output root} {
    variable shown
    puts "plot_phases: simulating the sequencer in Icarus"
    set row [row [read_trace [simulate $work $root]]]
    foreach name $shown {
        puts "plot_phases: $name high over ticks [join [lmap span [spans $row $name] { join $span " to " }] {, }]"
    }

    # Write one column a phase, each lifted onto its own lane
    set data [file join $work phases.dat]
    set channel [open $data w]
    foreach entry $row {
        set line [dict get $entry tick]
        set lane [llength $shown]
        foreach name $shown {
            incr lane -1
            append line " " [expr {$lane + 0.7 * [dict get $entry $name]}]
        }
        puts $channel $line
    }
    close $channel

    set plots {}
    set lane [llength $shown]
    set tics {}
    foreach name $shown {
        incr lane -1
        lappend plots [format {"%s" using 1:%d with steps lw 1.5 lc rgb "#1f4e9e" notitle} $data [expr {[llength $plots] + 2}]]
        lappend tics [format {"%s" %g} $name [expr {$lane + 0.35}]]
    }
    set script [file join $work phases.gp]
    measure::write_file $script [string map [list @OUTPUT@ [file normalize $output] @PLOTS@ [join $plots ", "] @TICS@ [join $tics ", "] @TOP@ [llength $shown]] {
set terminal pngcairo noenhanced size 720,330 font "sans,8"
set output "@OUTPUT@"
set xrange [-1:82]
set yrange [-0.3:@TOP@]
set xtics (0, 10, 22, 32, 44, 46, 65, 67, 80)
set mxtics 2
set grid xtics lc rgb "#cccccc"
set ytics (@TICS@)
set xlabel "tick of the row (one tick is 250 ns fast, 5 us slow)"
plot @PLOTS@
}]
    puts "plot_phases: drawing $output"
    sheet::gnuplot $script $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/scripts/plot_phases.tcl WORK_FOLDER OUTPUT.png"
        exit 2
    }
    lassign $argv work output
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    if {[catch {plot_phases::main $work $output $root} message]} {
        puts stderr "plot_phases: $message"
        exit 1
    }
}
