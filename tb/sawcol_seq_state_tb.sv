// Register levels of the sequencer RTL, clock by clock, for the segments of
// the gate-level supply current run (flow/seq_current.tcl). The clock,
// reset and speed pin follow that run's deck: a 4 MHz clock whose first
// rising edge is at 125 ns, and reset released at 10.06 us.

`timescale 1ns / 1ps

module sawcol_seq_state_tb;

  localparam realtime PERIOD = 250.0;
  localparam realtime RELEASE = 10060.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fast;
  int clocks;

  wire rs, tg, r, s, y, az, c1, c2, spd, smp;

  sawcol_seq dut (
      .clk(clk), .rst_n(rst_n), .fast(fast),
      .rs(rs), .tg(tg), .r(r), .s(s), .y(y), .az(az),
      .c1(c1), .c2(c2), .spd(spd), .smp(smp)
  );

  always #(PERIOD / 2.0) clk = !clk;

  // Print every register 65 ns before each rising clock edge, in the low
  // half of the clock, where the segments of the current run start
  initial begin
    if (!$value$plusargs("fast=%d", fast)) begin
      $display("ERROR: give +fast=0 or +fast=1");
      $finish;
    end
    if (!$value$plusargs("clocks=%d", clocks)) begin
      $display("ERROR: give +clocks=N");
      $finish;
    end
    #(RELEASE);
    rst_n = 1'b1;
    #(PERIOD / 2.0 - 65.0 - (RELEASE - $floor(RELEASE / PERIOD) * PERIOD));
    repeat (clocks) begin
      $display("levels %0.1f state %b tick %b prescale %b fast_meta %b fast_sync %b resumed %b rs %b tg %b r %b s %b y %b az %b c1 %b c2 %b spd %b smp %b",
               $realtime, dut.state, dut.tick, dut.prescale, dut.fast_meta, dut.fast_sync, dut.resumed,
               rs, tg, r, s, y, az, c1, c2, spd, smp);
      #(PERIOD);
    end
    $finish;
  end

endmodule
