# Gate-level netlist conversion and current measure tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow seq_current.tcl]

set library {
* two cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR
+ GCLK
.ends
}

proc module {body} {
    return "module sawcol_seq (clk, rst_n, fast, rs, tg, r, s, y, az, c1, c2, spd, smp);\n input clk;\n input rst_n;\n input fast;\n output rs;\n output tg;\n output r;\n output s;\n output y;\n output az;\n output c1;\n output c2;\n output spd;\n output smp;\n wire \\tick\[4\] ;\n$body\nendmodule\n"
}

# Cell library
test seq_spice-1.1 {pin order comes from the subckt line, continuation included} -body {
    seq_spice::subckt_pins $library
} -result {sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y} sky130_fd_sc_hd__dlclkp_1 {CLK GATE VGND VNB VPB VPWR GCLK}}

test seq_spice-1.2 {a library without subcircuits fails} -body {
    seq_spice::subckt_pins "* nothing\n"
} -returnCodes error -result "no subcircuit in the cell library"

# Verilog
test seq_spice-2.1 {instances keep their connections and escaped names} -body {
    set design [seq_spice::parse_verilog [module { sky130_fd_sc_hd__inv_1 \y$_DFFE_PP_  (.A(\tick[4] ),
    .Y(y));}]]
    list [dict get $design module] [dict get $design instances]
} -result {sawcol_seq {{sky130_fd_sc_hd__inv_1 {y$_DFFE_PP_} {A {\tick[4]} Y y}}}}

test seq_spice-2.2 {an unknown statement fails} -body {
    seq_spice::parse_verilog [module { always @(posedge clk) q <= d;}]
} -returnCodes error -match glob -result "statement not taken: *"

test seq_spice-2.3 {a bus declaration fails} -body {
    seq_spice::parse_verilog [module { wire [3:0] tick;}]
} -returnCodes error -result "bus declaration is not taken: wire \[3:0\] tick"

test seq_spice-2.4 {a netlist without endmodule fails} -body {
    seq_spice::parse_verilog "module sawcol_seq (clk);\n input clk;\n"
} -returnCodes error -result "module sawcol_seq has no endmodule"

test seq_spice-2.5 {a garbled connection fails} -body {
    seq_spice::parse_verilog [module { sky130_fd_sc_hd__inv_1 _1_ (.A(a), Y);}]
} -returnCodes error -match glob -result "instance _1_: connection not taken: *"

# SPEF
set spef "*C_UNIT 1 PF\n*NAME_MAP\n*1 _000_\n*2 tick\\\[4\\\]\n*D_NET *1 0.00682756\n*D_NET *2 0.002\n"

test seq_spice-3.1 {wire capacitance is read by mapped name, in farads} -body {
    set caps [seq_spice::spef_caps $spef]
    list [format %.4g [dict get $caps _000_]] [format %.4g [dict get $caps tick\[4\]]]
} -result {6.828e-15 2e-15}

test seq_spice-3.2 {a unit in femtofarads is taken} -body {
    format %.4g [dict get [seq_spice::spef_caps [string map {PF FF} $spef]] _000_]
} -result 6.828e-18

test seq_spice-3.3 {a SPEF without a unit fails} -body {
    seq_spice::spef_caps "*D_NET *1 0.1\n"
} -returnCodes error -result "SPEF gives no capacitance unit"

test seq_spice-3.4 {a garbled capacitance fails} -body {
    seq_spice::spef_caps "*C_UNIT 1 PF\n*D_NET net1 0.1x\n"
} -returnCodes error -result "net net1 has a capacitance that is not taken: 0.1x"

# Subcircuit
set gates [module { sky130_fd_sc_hd__dlclkp_1 tick_gate (.CLK(clk),
    .GATE(1'b1),
    .GCLK(tick_clk));
 sky130_fd_sc_hd__inv_1 _5_ (.A(\tick[4] ),
    .Y(y));
 sky130_fd_sc_hd__inv_1 _6_ (.A(y));}]

test seq_spice-4.1 {pins follow the library, supplies and ties are named, open outputs get a node} -body {
    set text [seq_spice::subckt [seq_spice::parse_verilog $gates] [seq_spice::subckt_pins $library] \
        [seq_spice::spef_caps $spef]]
    lrange [split $text \n] 1 5
} -result {{.subckt sawcol_seq clk rst_n fast rs tg r s y az c1 c2 spd smp vdd vss} {xtick_gate clk vdd vss vss vdd vdd tick_clk sky130_fd_sc_hd__dlclkp_1} {x_5_ tick_4_ vss vss vdd vdd y sky130_fd_sc_hd__inv_1} {x_6_ y vss vss vdd vdd open__6__Y sky130_fd_sc_hd__inv_1} {cw1 tick_4_ vss 2e-15}}

test seq_spice-4.2 {a cell missing from the library fails} -body {
    seq_spice::subckt [seq_spice::parse_verilog [module { sky130_fd_sc_hd__nokit_1 _1_ (.A(clk));}]] \
        [seq_spice::subckt_pins $library]
} -returnCodes error -result "cell sky130_fd_sc_hd__nokit_1 of instance _1_ is not in the cell library"

test seq_spice-4.3 {an open input fails} -body {
    seq_spice::subckt [seq_spice::parse_verilog [module { sky130_fd_sc_hd__inv_1 _1_ (.Y(y));}]] \
        [seq_spice::subckt_pins $library]
} -returnCodes error -result "input A of instance _1_ is not connected"

test seq_spice-4.4 {a pin the cell lacks fails} -body {
    seq_spice::subckt [seq_spice::parse_verilog [module { sky130_fd_sc_hd__inv_1 _1_ (.A(clk), .B(clk), .Y(y));}]] \
        [seq_spice::subckt_pins $library]
} -returnCodes error -result "instance _1_ connects B, which sky130_fd_sc_hd__inv_1 does not have"

test seq_spice-4.5 {a missing port fails} -body {
    seq_spice::subckt [seq_spice::parse_verilog "module sawcol_seq (clk);\n input clk;\nendmodule\n"] \
        [seq_spice::subckt_pins $library]
} -returnCodes error -match glob -result "module ports clk are not *"

test seq_spice-4.6 {two nets that become one SPICE name fail} -body {
    seq_spice::subckt [seq_spice::parse_verilog [module { sky130_fd_sc_hd__inv_1 _1_ (.A(\tick[4] ), .Y(y));
 sky130_fd_sc_hd__inv_1 _2_ (.A(tick_4_), .Y(s));}]] [seq_spice::subckt_pins $library]
} -returnCodes error -result "nets tick_4_ and tick\[4\] both become tick_4_"

test seq_spice-4.7 {an assign joins a net to a port} -body {
    set text [seq_spice::subckt [seq_spice::parse_verilog [module { assign spd = net9;
 sky130_fd_sc_hd__inv_1 _1_ (.A(clk), .Y(net9));}]] [seq_spice::subckt_pins $library]]
    lindex [split $text \n] 2
} -result {x_1_ clk vss vss vdd vdd spd sky130_fd_sc_hd__inv_1}

# Current measures of a row, fast mode from 10.625 us with 250 ns ticks
proc row_log {{rs_last 1.0876e-05} {y_first 2.21266e-05} {spd 1.8} {current -6.692937e-06}} {
    return "i_mean              =  $current from=  1.062500e-05 to=  3.062500e-05\nt_rs_first          =  1.087572e-05\nt_rs_last           =  $rs_last\nt_y_first           =  $y_first\nt_y_last            =  $y_first\nspd_v               =  $spd\n"
}

test seq_current-1.1 {the row start is the third clock edge after the release} -body {
    format %.4g [seq_current::row_start]
} -result 1.062e-05

test seq_current-1.2 {a fast row reads its mean current in uA with the sign of a supply} -body {
    format %.4f [seq_current::mean_current [string map {1.0876e-05 1.087572e-05} [row_log]] fast]
} -result 6.6929

test seq_current-1.3 {a current ten times larger reads ten times larger} -body {
    format %.4f [seq_current::mean_current [string map {1.0876e-05 1.087572e-05} [row_log 1.0876e-05 2.21266e-05 1.8 -6.692937e-05]] fast]
} -result 66.9294

test seq_current-2.1 {RS rising twice in the row fails} -body {
    seq_current::mean_current [row_log 2.0e-05] fast
} -returnCodes error -result "rs rises more than once in the row"

test seq_current-2.2 {Y a tick late fails} -body {
    seq_current::mean_current [string map {1.0876e-05 1.087572e-05} [row_log 1.0876e-05 2.23766e-05]] fast
} -returnCodes error -match glob -result "y rises at 22.3766 us, expected 22.1250 us"

test seq_current-2.3 {the wrong speed fails} -body {
    seq_current::mean_current [string map {1.0876e-05 1.087572e-05} [row_log 1.0876e-05 2.21266e-05 0.0]] fast
} -returnCodes error -result "spd is at 0.0 V in fast mode"

test seq_current-2.4 {a fast log read as slow fails on its timing} -body {
    seq_current::mean_current [string map {1.0876e-05 1.087572e-05} [row_log]] slow
} -returnCodes error -match glob -result "rs rises at 10.8757 us, expected 15.6250 us"

test seq_current-2.5 {a failed measure fails} -body {
    seq_current::mean_current [string map {"i_mean              =  -6.692937e-06" "i_mean = failed"} [row_log]] fast
} -returnCodes error -result "i_mean is not a number: failed"

test seq_current-2.6 {a missing measure fails} -body {
    seq_current::mean_current "" fast
} -returnCodes error -result "no i_mean in the log"

test seq_current-2.7 {the start of a slow row checks RS alone, a tick being 5 us} -body {
    set log "i_mean = -5.0e-07\nt_rs_first = 1.5625e-05\nt_rs_last = 1.5625e-05\nspd_v = 0.0\n"
    list [seq_current::run_ticks slow_start] [format %.3f [seq_current::mean_current $log slow_start]]
} -result {4 0.500}

test seq_current-2.8 {the start of a slow row with RS at the fast tick fails} -body {
    seq_current::mean_current "i_mean = -5.0e-07\nt_rs_first = 1.0875e-05\nt_rs_last = 1.0875e-05\nspd_v = 0.0\n" slow_start
} -returnCodes error -result "rs rises at 10.8750 us, expected 15.6250 us"

# Segments of a slow row
set levels_text "levels 10310.0 state 011 tick 0100111 prescale 000000000 fast_meta 0 fast_sync 0 resumed 0 rs 0 tg 0 r 0 s 0 y 0 az 1 c1 0 c2 0 spd 1 smp 0\nlevels 10560.0 state 100 tick 0000101 prescale 000000011 fast_meta 0 fast_sync 0 resumed 1 rs 1 tg 0 r 0 s 0 y 0 az 1 c1 0 c2 0 spd 0 smp 0\n"

set segment_netlist "x_1_ a b vss vss vdd vdd c sky130_fd_sc_hd__inv_1
xaz__SDFFCE_PN1P_ clknet tick_clk _002_ vss vss vdd vdd net3 sky130_fd_sc_hd__edfxtp_1
xfast_meta__DFF_P_ clknet net1 vss vss vdd vdd fast_meta sky130_fd_sc_hd__dfxtp_1
xtick_2___SDFFCE_PN0P_ clknet _068_ _007_ vss vss vdd vdd tick_2_ sky130_fd_sc_hd__edfxtp_1
xtick_gate clknet tick_enable vss vss vdd vdd tick_clk sky130_fd_sc_hd__dlclkp_1
"

test seq_current-3.1 {register levels are read a clock a line, with the time in seconds} -body {
    set levels [seq_current::read_levels $levels_text]
    list [llength $levels] [format %.4g [dict get [lindex $levels 1] time]] [dict get [lindex $levels 1] tick]
} -result {2 1.056e-05 0000101}

test seq_current-3.2 {an unknown register level fails} -body {
    seq_current::read_levels [string map {"tick 0000101" "tick 00x0101"} $levels_text]
} -returnCodes error -result "register tick is 00x0101 at 10560.0 ns"

test seq_current-3.3 {a run that prints no levels fails} -body {
    seq_current::read_levels "VCD info: nothing\n"
} -returnCodes error -result "the RTL run printed no register levels"

test seq_current-3.4 {flip-flops are found with their register, bit and output, and gates are not} -body {
    seq_current::flip_flops $segment_netlist
} -result {{xaz__SDFFCE_PN1P_ az {} sky130_fd_sc_hd__edfxtp_1 net3} {xfast_meta__DFF_P_ fast_meta {} sky130_fd_sc_hd__dfxtp_1 fast_meta} {xtick_2___SDFFCE_PN0P_ tick 2 sky130_fd_sc_hd__edfxtp_1 tick_2_}}

test seq_current-3.5 {a flip-flop cell whose storage nodes are not known fails} -body {
    seq_current::flip_flops "xq__DFF_PN0_ clk d rst vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1\n"
} -returnCodes error -result "flip-flop xq__DFF_PN0_ is a sky130_fd_sc_hd__dfrtp_1, whose storage nodes are not known"

test seq_current-3.6 {a flip-flop not named after a register fails} -body {
    seq_current::flip_flops "x_123_ clk d vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1\n"
} -returnCodes error -result "flip-flop x_123_ is not named after a register"

test seq_current-3.7 {a netlist without flip-flops fails} -body {
    seq_current::flip_flops "x_1_ a b vss vss vdd vdd c sky130_fd_sc_hd__inv_1\n"
} -returnCodes error -result "no flip-flop in the netlist"

test seq_current-4.1 {bits count from the right} -body {
    set clock [lindex [seq_current::read_levels $levels_text] 1]
    list [seq_current::flop_level $clock tick 0] [seq_current::flop_level $clock tick 1] \
        [seq_current::flop_level $clock tick 2] [seq_current::flop_level $clock rs ""]
} -result {1 0 1 1}

test seq_current-4.2 {a register that the RTL does not give fails} -body {
    seq_current::flop_level [lindex [seq_current::read_levels $levels_text] 1] count 0
} -returnCodes error -result "the RTL gives no register count"

test seq_current-4.3 {a bit past the register's width fails} -body {
    seq_current::flop_level [lindex [seq_current::read_levels $levels_text] 1] tick 7
} -returnCodes error -result "the RTL's tick has no bit 7"

test seq_current-4.4 {initial conditions set the output and both storage nodes of each flip-flop} -body {
    seq_current::initial_conditions [seq_current::flip_flops $segment_netlist] \
        [lindex [seq_current::read_levels $levels_text] 1]
} -result {{.ic v(xseq.net3)=1.8} {.ic v(xseq.xaz__SDFFCE_PN1P_.a_1591_413#)=0} {.ic v(xseq.xaz__SDFFCE_PN1P_.a_791_264#)=1.8} {.ic v(xseq.fast_meta)=0} {.ic v(xseq.xfast_meta__DFF_P_.a_891_413#)=0} {.ic v(xseq.xfast_meta__DFF_P_.a_1059_315#)=1.8} {.ic v(xseq.tick_2_)=1.8} {.ic v(xseq.xtick_2___SDFFCE_PN0P_.a_1591_413#)=0} {.ic v(xseq.xtick_2___SDFFCE_PN0P_.a_791_264#)=1.8}}

proc segment_log {{tick2 1.79} {current -3.1e-06}} {
    return "i_mean = $current from= 2.5e-07 to= 1.025e-05\nq_xaz__sdffce_pn1p_ = 1.8\nq_xfast_meta__dff_p_ = 2.0e-09\nq_xtick_2___sdffce_pn0p_ = $tick2\n"
}

test seq_current-5.1 {a segment whose flip-flops end as the RTL's gives its current in uA} -body {
    format %.3f [seq_current::segment_current [segment_log] [seq_current::flip_flops $segment_netlist] \
        [lindex [seq_current::read_levels $levels_text] 1]]
} -result 3.100

test seq_current-5.2 {a flip-flop that ends at another level than the RTL's fails} -body {
    seq_current::segment_current [segment_log 0.01] [seq_current::flip_flops $segment_netlist] \
        [lindex [seq_current::read_levels $levels_text] 1]
} -returnCodes error -result "xtick_2___SDFFCE_PN0P_ is at 0.010 V at the end of the segment, the RTL has 1"

test seq_current-5.3 {a missing flip-flop measure fails} -body {
    seq_current::segment_current [string map {"q_xaz__sdffce_pn1p_ = 1.8" ""} [segment_log]] \
        [seq_current::flip_flops $segment_netlist] [lindex [seq_current::read_levels $levels_text] 1]
} -returnCodes error -result "no q_xaz__sdffce_pn1p_ in the log"

test seq_current-5.4 {segments combine weighted by their clocks} -body {
    format %.3f [seq_current::combine {{200 3.0} {200 3.0} {100 6.0}}]
} -result 3.600

test seq_current-5.5 {no segment to combine fails} -body {
    seq_current::combine {}
} -returnCodes error -result "no segment to combine"

test seq_current-5.6 {a segment deck starts a clock early and measures its window} -body {
    set deck [seq_current::segment_deck slow /kit /n.spice [seq_current::flip_flops $segment_netlist] \
        [lindex [seq_current::read_levels $levels_text] 1] 40]
    list [regexp -line -inline {^vclk .*$} $deck] [regexp -line -inline {^tran .*$} $deck] \
        [regexp -line -inline {^meas tran i_mean .*$} $deck] [regexp -all -line {^\.ic } $deck]
} -result {{{vclk clk_in 0 pulse(0 1.8 6.5e-08 1n 1n 1.24e-07 2.5e-07)}} {{tran 1n 1.025e-05 0 5e-09}} {{meas tran i_mean avg i(vdd) from=2.5e-07 to=1.025e-05}} 9}

test seq_current-5.7 {decks use Gear integration, and a tight deck a truncation error tolerance of 1} -body {
    set flops [seq_current::flip_flops $segment_netlist]
    set clock [lindex [seq_current::read_levels $levels_text] 1]
    list [regexp -line -inline {^\.options .*$} [seq_current::segment_deck slow /kit /n.spice $flops $clock 40]] \
        [regexp -line -inline {^\.options .*$} [seq_current::segment_deck slow /kit /n.spice $flops $clock 40 1]] \
        [regexp -line -inline {^\.options .*$} [seq_current::deck fast /kit /n.spice 1]]
} -result {{{.options method=gear}} {{.options method=gear trtol=1}} {{.options method=gear trtol=1}}}

cleanupTests
