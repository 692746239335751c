// Sequencer reset testbench

`timescale 1ns / 1ps

module sawcol_seq_reset_tb;

  localparam int SIGNALS = 10;
  localparam int ROW_TICKS = 80;
  localparam int SLOW_CLOCKS = 20;
  localparam realtime PERIOD = 250.0;
  localparam realtime EPS = 0.001;
  localparam realtime TIME_LIMIT = 2.0e7;

  // Reset is held 80 clocks (20 us), as long as the column benches hold it.
  // From any register state the levels should be reached within about 24
  // clocks by the paths of the RTL (a stray ENTRY waits one 20-clock tick,
  // and a prescaler out of range steps at once); the test prints the
  // longest that it saw.
  localparam int HOLD_CLOCKS = 80;
  localparam int TRIALS = 200;

  localparam int RS = 0, TG = 1, R = 2, S = 3, Y = 4, AZ = 5, C1 = 6, C2 = 7, SMP = 8, SPD = 9;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fast = 1'b1;

  wire rs, tg, r, s, y, az, c1, c2, spd, smp;
  wire [SIGNALS-1:0] observed = {spd, smp, c2, c1, az, y, s, r, tg, rs};

  sawcol_seq dut (
      .clk(clk), .rst_n(rst_n), .fast(fast),
      .rs(rs), .tg(tg), .r(r), .s(s), .y(y), .az(az),
      .c1(c1), .c2(c2), .spd(spd), .smp(smp)
  );

  function automatic string name_of(input int index);
    case (index)
      RS: return "rs";
      TG: return "tg";
      R: return "r";
      S: return "s";
      Y: return "y";
      AZ: return "az";
      C1: return "c1";
      C2: return "c2";
      SMP: return "smp";
      default: return "spd";
    endcase
  endfunction

  function automatic real us(input realtime at);
    return at / 1000.0;
  endfunction

  // Run the clock
  always #(PERIOD / 2.0) clk = !clk;

  int unknown_outputs = 0;
  int level_errors = 0;
  int errors = 0;
  int scenarios = 0;
  string scenario = "power-up";
  bit armed = 1'b0;
  logic [SIGNALS-1:0] seen_unknown = '0;

  // Count each output that is x or z while armed, once a scenario
  always @(observed or armed) begin
    if (armed)
      for (int i = 0; i < SIGNALS; i++)
        if (observed[i] !== 1'b0 && observed[i] !== 1'b1 && !seen_unknown[i]) begin
          seen_unknown[i] = 1'b1;
          unknown_outputs++;
          $display("UNKNOWN %s: %s is %b at %0.3f us", scenario, name_of(i), observed[i], us($realtime));
        end
  end

  task automatic level_error(input string message);
    level_errors++;
    $display("LEVEL %s: %s", scenario, message);
  endtask

  task automatic error(input string message);
    errors++;
    $display("ERROR %s: %s", scenario, message);
  endtask

  task automatic begin_scenario(input string name);
    scenario = name;
    seen_unknown = '0;
    scenarios++;
    $display("reset test: %s", name);
  endtask

  // Arm the check on the second rising clock edge after reset is asserted.
  // Reset is synchronous and reaches the registers through the clock gate,
  // whose latch takes the enable only while the clock is low, so the first
  // edge can still be blocked.
  task automatic arm_after_reset();
    repeat (2) @(posedge clk);
    #(EPS);
    armed = 1'b1;
    $display("%s: outputs %b (spd smp c2 c1 az y s r tg rs) two clocks after reset",
             scenario, observed);
  endtask

  // Check the levels of a held reset
  task automatic check_held();
    if ({rs, tg, r, s, y, smp} !== '0)
      level_error($sformatf("column phases rs tg r s y smp are %b in reset, expected 0",
                            {rs, tg, r, s, y, smp}));
    if (az !== 1'b1)
      level_error($sformatf("az is %b in reset, expected 1", az));
    if (c1 === 1'b1 && c2 === 1'b1)
      level_error("c1 and c2 are both high in reset");
  endtask

  // Wait at most a number of clocks for an output level
  task automatic await(input int index, input logic value, input int clocks);
    int n;
    n = 0;
    while (n < clocks && observed[index] !== value) begin
      @(posedge clk);
      #(2 * EPS);
      n++;
    end
    if (observed[index] !== value)
      error($sformatf("%s never became %b within %0d clocks", name_of(index), value, clocks));
  endtask

  // Load every register with x, or with random levels, as at power-up. The
  // clock gates' enables are forced to the same while the clock is low and
  // released while it is high, so each latch holds that level until the
  // clock falls.
  int seed = 7;

  function automatic logic draw(input bit unknown);
    return unknown ? 1'bx : 1'($random(seed));
  endfunction

  logic [2:0] state;
  logic [6:0] tick;
  logic [8:0] prescale;
  logic [15:0] bits;
  logic tick_latch, sync_latch;

  // Force both enables to constant levels, one of 0, 1 and x each
  task force_enable(input logic tick_level, input logic sync_level);
    case (tick_level)
      1'b0: force dut.tick_enable = 1'b0;
      1'b1: force dut.tick_enable = 1'b1;
      default: force dut.tick_enable = 1'bx;
    endcase
    case (sync_level)
      1'b0: force dut.sync_enable = 1'b0;
      1'b1: force dut.sync_enable = 1'b1;
      default: force dut.sync_enable = 1'bx;
    endcase
  endtask

  task power_up(input bit unknown);
    state = unknown ? 3'bx : 3'($random(seed));
    tick = unknown ? 7'bx : 7'($random(seed));
    prescale = unknown ? 9'bx : 9'($random(seed));
    for (int i = 0; i < 16; i++) bits[i] = draw(unknown);
    tick_latch = draw(unknown);
    sync_latch = draw(unknown);

    armed = 1'b0;
    @(negedge clk);
    #(PERIOD / 4.0);
    dut.state = state;
    dut.tick = tick;
    dut.prescale = prescale;
    {dut.fast_meta, dut.fast_sync, dut.resumed} = bits[2:0];
    {dut.rs, dut.tg, dut.r, dut.s, dut.y, dut.az, dut.c1, dut.c2, dut.spd, dut.smp} = bits[12:3];
    force_enable(tick_latch, sync_latch);
    #(EPS);
    if (unknown && (observed !== 'x || dut.tick_gate.m0 !== 1'bx || dut.sync_gate.m0 !== 1'bx))
      error("registers or latches are not unknown after loading x");
    @(posedge clk);
    #(PERIOD / 4.0);
    release dut.tick_enable;
    release dut.sync_enable;
  endtask

  // Clocks from the assertion of reset to the first clock edge after which
  // the held levels stand, the longest over every scenario
  int slowest_reset = 0;

  function automatic bit held_levels();
    return {rs, tg, r, s, y, smp} === '0 && az === 1'b1 && !(c1 === 1'b1 && c2 === 1'b1);
  endfunction

  // Hold reset, check its levels, release it and wait for the row to run.
  // Two clocks of the hold have passed when this starts.
  task automatic hold_and_release(input int clocks, input logic speed);
    int reached;
    reached = held_levels() ? 2 : -1;
    for (int n = 3; n <= clocks - 2; n++) begin
      @(posedge clk);
      #(2 * EPS);
      if (!held_levels())
        reached = -1;
      else if (reached < 0)
        reached = n;
    end
    if (reached > slowest_reset)
      slowest_reset = reached;
    check_held();
    @(negedge clk);
    fast = speed;
    repeat (3) @(posedge clk);
    #(PERIOD / 3.0);
    rst_n = 1'b1;
    await(Y, 1'b1, 2 * ROW_TICKS * (speed ? 1 : SLOW_CLOCKS));
    await(Y, 1'b0, ROW_TICKS * (speed ? 1 : SLOW_CLOCKS));
  endtask

  // Power up with reset asserted and every register unknown
  task automatic power_up_unknown(input logic speed, input string name);
    begin_scenario(name);
    rst_n = 1'b0;
    fast = speed;
    power_up(1'b1);
    $display("%s: registers and clock-gate latches unknown at %0.3f us", scenario, us($realtime));
    arm_after_reset();
    hold_and_release(HOLD_CLOCKS, speed);
  endtask

  // Assert reset a number of clocks after a phase edge, between clock
  // edges. A slow tick is 20 clocks, but one clock from the fall of R to
  // the rise of S, two clocks in S, and 426 clocks in tick 9.
  task automatic reset_in_phase(input int index, input logic value, input int clocks,
                                input realtime offset, input string name);
    logic speed;
    begin_scenario(name);
    speed = spd;
    await(index, !value, 2 * ROW_TICKS * SLOW_CLOCKS);
    await(index, value, 2 * ROW_TICKS * SLOW_CLOCKS);
    #(clocks * PERIOD - 2 * EPS + offset);
    rst_n = 1'b0;
    $display("%s: reset asserted at %0.3f us in tick %0d", scenario, us($realtime), dut.tick);
    arm_after_reset();
    hold_and_release(HOLD_CLOCKS + (speed ? 0 : SLOW_CLOCKS), speed);
  endtask

  // Reset from random register levels, latches included
  task automatic random_states();
    int states [8];
    begin_scenario("random register levels");
    for (int i = 0; i < 8; i++) states[i] = 0;
    for (int trial = 0; trial < TRIALS; trial++) begin
      rst_n = 1'b0;
      fast = 1'($random(seed));
      power_up(1'b0);
      states[state]++;
      arm_after_reset();
      hold_and_release(HOLD_CLOCKS, 1'b1);
    end
    $display("%s: %0d trials, starting states %0d %0d %0d %0d %0d %0d %0d %0d", scenario, TRIALS,
             states[0], states[1], states[2], states[3], states[4], states[5], states[6], states[7]);
  endtask

  initial begin
    power_up_unknown(1'b1, "power-up in fast mode");
    power_up_unknown(1'b0, "power-up in slow mode");

    // Fast rows
    fast = 1'b1;
    await(SPD, 1'b1, 2 * ROW_TICKS * SLOW_CLOCKS);
    reset_in_phase(R, 1'b1, 5, 60.0, "reset during R in fast mode");
    reset_in_phase(S, 1'b1, 5, 190.0, "reset during S in fast mode");
    reset_in_phase(Y, 1'b1, 8, 60.0, "reset during Y in fast mode");
    reset_in_phase(AZ, 1'b1, 5, 190.0, "reset during AZ in fast mode");
    reset_in_phase(Y, 1'b0, 14, 60.0, "reset between rows in fast mode");

    // Slow rows
    fast = 1'b0;
    await(SPD, 1'b0, 2 * ROW_TICKS);
    reset_in_phase(R, 1'b1, 100, 2560.0, "reset during R in slow mode");
    reset_in_phase(S, 1'b1, 5, 190.0, "reset during S in slow mode");
    reset_in_phase(Y, 1'b1, 160, 4810.0, "reset during Y in slow mode");
    reset_in_phase(AZ, 1'b1, 100, 60.0, "reset during AZ in slow mode");
    reset_in_phase(Y, 1'b0, 280, 1190.0, "reset between rows in slow mode");
    reset_in_phase(RS, 1'b1, 0, 60.0, "reset in the first clock of a slow tick");
    // The short and the long slow ticks
    reset_in_phase(RS, 1'b0, 200, 60.0, "reset in tick 9 of a slow row");
    reset_in_phase(R, 1'b0, 0, 60.0, "reset in the one-clock gap after R in slow mode");
    reset_in_phase(TG, 1'b1, 3, 190.0, "reset during TG in slow mode");
    reset_in_phase(TG, 1'b0, 0, 60.0, "reset in the one-clock gap before S in slow mode");
    reset_in_phase(S, 1'b1, 1, 60.0, "reset in the second clock of an S tick in slow mode");
    reset_in_phase(S, 1'b1, 23, 60.0, "reset in the last clock of S in slow mode");

    random_states();
    finish_test();
  end

  task automatic finish_test();
    $display("scenarios = %0d", scenarios);
    $display("errors = %0d", errors);
    $display("level_errors = %0d", level_errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("slowest reset: held levels stand %0d clocks after reset is asserted", slowest_reset);
    $finish;
  endtask

  // Stop a test that hangs
  initial begin
    #(TIME_LIMIT);
    error("test did not finish within its time limit");
    finish_test();
  end

endmodule
