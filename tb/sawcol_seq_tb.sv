// Sequencer testbench

`timescale 1ns / 1ps

module sawcol_seq_tb;

  localparam int SIGNALS = 10;
  localparam int MAX_EDGES = 8192;
  localparam int MAX_ROWS = 256;
  localparam int ROW_TICKS = 80;
  localparam int SLOW_CLOCKS = 20;
  localparam realtime EPS = 0.001;
  localparam realtime TIME_LIMIT = 1.0e7;

  localparam int RS = 0, TG = 1, R = 2, S = 3, Y = 4, AZ = 5, C1 = 6, C2 = 7, SMP = 8, SPD = 9;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fast = 1'b1;
  realtime period = 250.0;

  wire rs, tg, r, s, y, az, c1, c2, spd, smp;
  wire [SIGNALS-1:0] observed = {spd, smp, c2, c1, az, y, s, r, tg, rs};

  sawcol_seq dut (
      .clk(clk), .rst_n(rst_n), .fast(fast),
      .rs(rs), .tg(tg), .r(r), .s(s), .y(y), .az(az),
      .c1(c1), .c2(c2), .spd(spd), .smp(smp)
  );

  int failures = 0;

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

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endtask

  // Run the clock
  always begin
    #(period / 2.0) clk = 1'b1;
    #(period / 2.0) clk = 1'b0;
  end

  realtime last_clock_edge = -1.0;
  always @(posedge clk) last_clock_edge = $realtime;

  // Record the speed pin
  realtime fast_time [MAX_EDGES];
  logic fast_value [MAX_EDGES];
  realtime fast_period [MAX_EDGES];
  int fast_count = 0;

  always @(fast) begin
    if (fast_count < MAX_EDGES) begin
      fast_time[fast_count] = $realtime;
      fast_value[fast_count] = fast;
      fast_period[fast_count] = period;
      fast_count++;
    end
  end

  function automatic logic fast_at(input realtime at);
    logic value;
    value = 1'b1;
    for (int i = 0; i < fast_count; i++)
      if (fast_time[i] <= at) value = fast_value[i];
    return value;
  endfunction

  // Record every output change at the clock edge that caused it
  realtime edge_time [SIGNALS][MAX_EDGES];
  logic edge_value [SIGNALS][MAX_EDGES];
  int edge_count [SIGNALS];
  logic [SIGNALS-1:0] sampled = 'x;
  realtime last_fall [SIGNALS];
  bit power_up_done = 1'b0;

  initial begin
    for (int i = 0; i < SIGNALS; i++) begin
      edge_count[i] = 0;
      last_fall[i] = -1.0e9;
    end
  end

  function automatic logic value_at(input int index, input realtime at);
    logic value;
    value = 1'bx;
    for (int i = 0; i < edge_count[index]; i++) begin
      if (edge_time[index][i] > at) break;
      value = edge_value[index][i];
    end
    return value;
  endfunction

  function automatic int edges_between(input int index, input realtime from, input realtime to);
    int count;
    count = 0;
    for (int i = 0; i < edge_count[index]; i++)
      if (edge_time[index][i] > from && edge_time[index][i] < to && edge_value[index][i] !== 1'bx)
        count++;
    return count;
  endfunction

  function automatic bit edge_at(input int index, input realtime at, input logic value);
    for (int i = 0; i < edge_count[index]; i++)
      if (edge_time[index][i] > at - EPS && edge_time[index][i] < at + EPS)
        return edge_value[index][i] === value;
    return 1'b0;
  endfunction

  // Check a rising phase against every phase that shares a node with it.
  // The shortest tick is one clock, in fast mode and in the slow sampling
  // window, and check_row holds every edge to its own tick.
  task automatic check_pair(input int rising, input int other, input realtime at);
    if (sampled[other] === 1'b1)
      fail($sformatf("%0.3f us: %s rises while %s is high", us(at), name_of(rising), name_of(other)));
    else if (at - last_fall[other] < period - EPS)
      fail($sformatf("%0.3f us: %s rises %0.3f us after %s fell, under one tick",
                     us(at), name_of(rising), us(at - last_fall[other]), name_of(other)));
  endtask

  // Phases that share a node, each pair named once in either order: a rise
  // of either member is checked against the other.
  function automatic bit shares_node(input int a, input int b);
    int low, high;
    low = a < b ? a : b;
    high = a < b ? b : a;
    return (low == RS && high == TG) || (low == TG && high == R) || (low == TG && high == S)
        || (low == R && high == S) || (low == R && high == Y) || (low == S && high == Y)
        || (low == Y && high == AZ) || (low == C1 && high == C2);
  endfunction

  task automatic check_rise(input int index, input realtime at);
    for (int other = 0; other < SIGNALS; other++)
      if (shares_node(index, other)) check_pair(index, other, at);
  endtask

  always @(posedge clk) begin : sample
    realtime at;
    logic [SIGNALS-1:0] now;
    realtime tick;
    at = $realtime;
    #(EPS);
    now = observed;
    tick = (sampled[SPD] === 1'b0) ? period * SLOW_CLOCKS : period;

    if (power_up_done && ^now === 1'bx)
      fail($sformatf("%0.3f us: unknown output %b", us(at), now));

    for (int i = 0; i < SIGNALS; i++) begin
      if (now[i] !== sampled[i]) begin
        if (edge_count[i] < MAX_EDGES) begin
          edge_time[i][edge_count[i]] = at;
          edge_value[i][edge_count[i]] = now[i];
          edge_count[i]++;
        end
        if (now[i] === 1'b0) begin
          last_fall[i] = at;
        end
      end
    end

    for (int i = 0; i < SIGNALS; i++)
      if (now[i] === 1'b1 && sampled[i] === 1'b0) check_rise(i, at);

    // Keep smp inside Y and a tick ahead of its fall
    if (now[SMP] === 1'b1 && now[Y] !== 1'b1)
      fail($sformatf("%0.3f us: smp high while y is low", us(at)));
    if (rst_n && now[Y] === 1'b0 && sampled[Y] === 1'b1 && at - last_fall[SMP] < tick - EPS)
      fail($sformatf("%0.3f us: y falls %0.3f us after smp, under one tick", us(at), us(at - last_fall[SMP])));

    sampled = now;
  end

  // Flag output changes away from a clock edge
  always @(observed) begin
    if (power_up_done && ($realtime - last_clock_edge > EPS || $realtime < last_clock_edge))
      fail($sformatf("%0.3f us: output changed away from a clock edge", us($realtime)));
  end

  // Expected phase levels during tick k of a row
  function automatic logic level(input int index, input int k, input bit first);
    bit refresh;
    refresh = k < 19 || k > 66;
    case (index)
      RS: return k >= 1 && k <= 8;
      R: return k >= 10 && k <= 21;
      TG: return k >= 23 && k <= 30;
      S: return k >= 32 && k <= 43;
      AZ: return k <= 44 || k >= 67;
      Y: return k >= 46 && k <= 65;
      SMP: return k >= 46 && k <= 64;
      C1: return refresh && k % 8 <= 2 && !(first && k < 8);
      C2: return refresh && k % 8 >= 4 && k % 8 <= 6;
      default: return 1'bx;
    endcase
  endfunction

  // Clocks in tick k of a slow row. The sampling window from the fall of R
  // to the fall of S runs at one and two clocks a tick, and tick 9 takes up
  // the rest, so a slow row stays 1600 clocks long.
  function automatic int slow_clocks(input int k);
    if (k >= 22 && k <= 31) return 1;
    if (k >= 32 && k <= 43) return 2;
    if (k == 9) return SLOW_CLOCKS + 10 * (SLOW_CLOCKS - 1) + 12 * (SLOW_CLOCKS - 2);
    return SLOW_CLOCKS;
  endfunction

  // Start of tick k from the row start, and the length of tick k
  function automatic realtime tick_start(input int k, input logic speed);
    int clocks;
    if (speed) return k * period;
    clocks = 0;
    for (int j = 0; j < k; j++) clocks += slow_clocks(j);
    return clocks * period;
  endfunction

  function automatic realtime tick_length(input int k, input logic speed);
    return speed ? period : slow_clocks(k) * period;
  endfunction

  realtime row_start [MAX_ROWS];
  int row_count = 0;

  // Check one row's phases against the table, tick by tick and edge by edge
  task automatic check_row(input realtime start, input logic speed, input bit first);
    logic expected, previous, actual;
    int wanted;
    bit reported;
    realtime stop;
    stop = start + tick_start(ROW_TICKS, speed);

    for (int index = 0; index < SPD; index++) begin
      reported = 1'b0;
      wanted = 0;
      previous = first ? (index == AZ) : level(index, ROW_TICKS - 1, 1'b0);
      for (int k = 0; k < ROW_TICKS && !reported; k++) begin
        expected = level(index, k, first);
        actual = value_at(index, start + tick_start(k, speed) + 0.5 * tick_length(k, speed));
        if (actual !== expected) begin
          if ((index == C1 || index == C2) && k >= 19 && k <= 66)
            fail($sformatf("row at %0.3f us: %s high in tick %0d, inside ticks 19 to 66",
                           us(start), name_of(index), k));
          else
            fail($sformatf("row at %0.3f us: %s is %b in tick %0d, expected %b",
                           us(start), name_of(index), actual, k, expected));
          reported = 1'b1;
        end else if (expected !== previous) begin
          wanted++;
          if (!edge_at(index, start + tick_start(k, speed), expected)) begin
            fail($sformatf("row at %0.3f us: %s does not switch at the start of tick %0d",
                           us(start), name_of(index), k));
            reported = 1'b1;
          end
        end
        previous = expected;
      end
      if (!reported && edges_between(index, start - EPS, stop - EPS) != wanted)
        fail($sformatf("row at %0.3f us: %s switches %0d times, expected %0d",
                       us(start), name_of(index), edges_between(index, start - EPS, stop - EPS), wanted));
    end
  endtask

  // Check the rows of one run from its first row start up to a time
  task automatic check_rows(input realtime first_start, input realtime last, input int least,
                            input string what);
    realtime start, tick;
    logic speed;
    int rows;
    bit first;
    start = first_start;
    first = 1'b1;
    rows = 0;
    $display("checking rows of %s from %0.3f us", what, us(first_start));
    while (rows < MAX_ROWS) begin
      speed = fast_at(start - 2.0 * period - EPS);
      tick = speed ? period : period * SLOW_CLOCKS;
      if (start > last - EPS) break;

      // Check the speed of every row that started, complete or not
      if (value_at(SPD, start + EPS) !== speed)
        fail($sformatf("row at %0.3f us: spd is %b, expected %b from the synchronised pin",
                       us(start), value_at(SPD, start + EPS), speed));
      if (row_count < MAX_ROWS) row_start[row_count++] = start;
      if (start + ROW_TICKS * tick > last + EPS) break;

      if (edges_between(SPD, start + EPS, start + ROW_TICKS * tick - EPS) != 0)
        fail($sformatf("row at %0.3f us: spd changes inside the row", us(start)));
      check_row(start, speed, first);
      first = 1'b0;
      start += ROW_TICKS * tick;
      rows++;
    end
    if (rows < least)
      fail($sformatf("%s: %0d complete rows, expected at least %0d", what, rows, least));
    else
      $display("checked %0d rows of %s", rows, what);
  endtask

  // Check the held reset state between two times
  task automatic check_hold(input realtime from, input realtime to, input int least_refresh,
                            input string what);
    for (int index = 0; index < SPD; index++) begin
      if (index == C1 || index == C2) begin
        if (edges_between(index, from, to) < 2 * least_refresh)
          fail($sformatf("%s: %s pulses %0d times in reset, expected at least %0d",
                         what, name_of(index), edges_between(index, from, to) / 2, least_refresh));
      end else if (value_at(index, from) !== (index == AZ) || edges_between(index, from, to) != 0) begin
        fail($sformatf("%s: %s does not stay %b in reset", what, name_of(index), index == AZ));
      end
    end
    if (edges_between(SPD, from, to) != 0)
      fail($sformatf("%s: spd changes in reset", what));
  endtask

  // Wait at most a number of clocks for an output level
  task automatic await(input int index, input logic value, input int clocks, input string what);
    int n;
    n = 0;
    while (n < clocks && observed[index] !== value) begin
      @(posedge clk);
      #(2 * EPS);
      n++;
    end
    if (observed[index] !== value)
      fail($sformatf("%s: %s never became %b", what, name_of(index), value));
  endtask

  // Predict the next row start from the rising edge of RS
  task automatic next_row(output realtime start, input string what);
    realtime tick;
    await(RS, 1'b0, 2000, what);
    await(RS, 1'b1, 40000, what);
    tick = (spd === 1'b0) ? period * SLOW_CLOCKS : period;
    start = last_clock_edge - tick + ROW_TICKS * tick;
  endtask

  // Assert reset between clock edges and check how Y and AZ leave. A
  // nonzero pulse releases reset that long after the reset edge.
  task automatic enter_reset(input realtime offset, input realtime pulse, output realtime entry,
                             input string what);
    realtime tick;
    logic was_az;
    @(posedge clk);
    #(offset);
    tick = (spd === 1'b0) ? period * SLOW_CLOCKS : period;
    was_az = az;
    rst_n = 1'b0;
    @(posedge clk);
    entry = $realtime;
    #(2 * EPS);
    if ({rs, tg, r, s, y, smp} !== '0)
      fail($sformatf("%s: a column phase is still high after the reset edge", what));
    if (pulse > 0.0) begin
      #(pulse);
      rst_n = 1'b1;
    end
    if (!was_az) begin
      if (!edge_at(Y, entry, 1'b0))
        fail($sformatf("%s: y does not fall on the reset edge", what));
      #(entry + tick - 2 * EPS - $realtime);
      if (az !== 1'b0)
        fail($sformatf("%s: az rises before one tick has passed", what));
      #(4 * EPS);
      if (!edge_at(AZ, entry + tick, 1'b1))
        fail($sformatf("%s: az does not rise one tick after y falls", what));
    end
  endtask

  // Release reset between clock edges and return the expected row start
  task automatic leave_reset(input realtime offset, input logic speed, output realtime start);
    @(posedge clk);
    #(offset);
    fast = speed;
    rst_n = 1'b1;
    @(posedge clk);
    start = $realtime + 2.0 * period;
  endtask

  // Count the free and the gated clocks
  int free_clocks = 0, tick_clocks = 0, sync_clocks = 0;
  always @(posedge clk) free_clocks++;
  always @(posedge dut.tick_clk) tick_clocks++;
  always @(posedge dut.sync_clk) sync_clocks++;

  // Check the gated clocks over one slow row, from one RS rise to the next.
  // The tick gate passes the last clock of each tick, and the synchroniser's
  // gate the last three, or all of a tick shorter than three clocks.
  task automatic check_gating();
    int free, ticks, syncs, want_syncs;
    realtime next_start;
    want_syncs = 0;
    for (int k = 0; k < ROW_TICKS; k++)
      want_syncs += slow_clocks(k) < 3 ? slow_clocks(k) : 3;
    free = free_clocks;
    ticks = tick_clocks;
    syncs = sync_clocks;
    next_row(next_start, "gated clocks");
    free = free_clocks - free;
    ticks = tick_clocks - ticks;
    syncs = sync_clocks - syncs;
    $display("slow row: %0d clocks, %0d through the tick gate, %0d through the synchroniser's gate",
             free, ticks, syncs);
    if (free != ROW_TICKS * SLOW_CLOCKS || ticks != ROW_TICKS || syncs != want_syncs)
      fail($sformatf("slow row takes %0d clocks, %0d and %0d gated, expected %0d, %0d and %0d",
                     free, ticks, syncs, ROW_TICKS * SLOW_CLOCKS, ROW_TICKS, want_syncs));
  endtask

  realtime reset_at, predicted, start, entry;

  initial begin
    $display("sequencer bench: power-up reset at 4 MHz");
    repeat (2) @(posedge clk);
    #(2 * EPS);
    power_up_done = 1'b1;
    if (^observed === 1'bx)
      fail($sformatf("outputs unknown %b after two clocks of reset", observed));
    #(20000.0);
    leave_reset(100.0, 1'b1, start);
    check_hold(2.0 * period, start - 2.0 * period, 8, "power-up reset");

    $display("sequencer bench: fast rows, then slow from the middle of Y");
    repeat (4) next_row(predicted, "fast rows");
    await(Y, 1'b1, 100, "fast to slow");
    #(1000.0);
    fast = 1'b0;
    repeat (2) next_row(predicted, "slow rows");
    check_gating();

    $display("sequencer bench: back to fast during R of a slow row");
    await(R, 1'b1, 2000, "slow to fast");
    fast = 1'b1;
    repeat (3) next_row(predicted, "fast rows after slow");

    $display("sequencer bench: 200 ns glitch on fast during Y");
    await(Y, 1'b1, 100, "glitch");
    repeat (3) @(posedge clk);
    #(period - 100.0);
    fast = 1'b0;
    #(200.0);
    fast = 1'b1;
    repeat (2) next_row(predicted, "rows after the glitch");

    $display("sequencer bench: speed changes around the synchroniser's latency");
    next_row(predicted, "late change");
    #(predicted - 1.5 * period - $realtime);
    fast = 1'b0;
    next_row(predicted, "late change");
    next_row(predicted, "late change");
    #(predicted - 2.5 * period - $realtime);
    fast = 1'b1;
    repeat (2) next_row(predicted, "early change");

    $display("sequencer bench: reset during Y in fast mode");
    await(Y, 1'b1, 100, "reset in fast Y");
    enter_reset(130.0, 0.0, reset_at, "reset in fast Y");
    check_rows(start, reset_at, 15, "the first run");
    #(10000.0);
    leave_reset(60.0, 1'b1, start);
    check_hold(reset_at + period + EPS, start - 2.0 * period, 2, "reset in fast Y");
    repeat (3) next_row(predicted, "rows after reset");

    $display("sequencer bench: reset during Y in slow mode, released into fast mode");
    fast = 1'b0;
    await(SPD, 1'b0, 200, "reset in slow Y");
    await(Y, 1'b1, 2000, "reset in slow Y");
    #(5000.0);
    enter_reset(40.0, 0.0, entry, "reset in slow Y");
    check_rows(start, entry, 3, "the run after the fast reset");
    #(150000.0);
    leave_reset(90.0, 1'b1, start);
    check_hold(entry + 20.0 * period + EPS, start - 2.0 * period, 2, "reset in slow Y");
    repeat (3) next_row(predicted, "rows after slow reset");

    $display("sequencer bench: reset pulse shorter than a slow tick");
    fast = 1'b0;
    await(SPD, 1'b0, 200, "short reset");
    await(Y, 1'b1, 2000, "short reset");
    #(3000.0);
    enter_reset(60.0, 100.0, entry, "short reset");
    check_rows(start, entry, 3, "the run after the slow reset");
    start = entry + SLOW_CLOCKS * period + 2.0 * period;
    fast = 1'b1;
    repeat (4) next_row(predicted, "rows after the short reset");

    $display("sequencer bench: 8 MHz clock");
    await(Y, 1'b1, 2000, "8 MHz");
    enter_reset(30.0, 0.0, entry, "8 MHz");
    check_rows(start, entry, 3, "the run after the short reset");
    period = 125.0;
    #(10000.0);
    leave_reset(20.0, 1'b1, start);
    repeat (6) next_row(predicted, "8 MHz rows");
    await(Y, 1'b1, 100, "8 MHz reset");
    enter_reset(50.0, 0.0, entry, "8 MHz reset in Y");
    check_rows(start, entry, 5, "8 MHz rows");
    #(5000.0);
    leave_reset(10.0, 1'b1, start);
    repeat (3) next_row(predicted, "8 MHz rows after reset");
    enter_reset(10.0, 0.0, entry, "end");
    check_rows(start, entry, 2, "8 MHz rows after reset");

    $display("sequencer bench: spd edges against row starts");
    check_spd_edges();
    finish_bench();
  end

  // Allow spd to change only at a row start, two clocks or more after the pin
  task automatic check_spd_edges();
    bit found;
    realtime pin;
    realtime pin_period;
    int checked;
    checked = 0;
    for (int i = 0; i < edge_count[SPD]; i++) begin
      if (edge_value[SPD][i] === 1'bx || i == 0) continue;
      found = 1'b0;
      for (int k = 0; k < row_count; k++)
        if (edge_time[SPD][i] > row_start[k] - EPS && edge_time[SPD][i] < row_start[k] + EPS)
          found = 1'b1;
      if (!found)
        fail($sformatf("%0.3f us: spd changes away from a row start", us(edge_time[SPD][i])));
      pin = -1.0;
      pin_period = period;
      for (int k = 0; k < fast_count; k++)
        if (fast_time[k] < edge_time[SPD][i]) begin
          pin = fast_time[k];
          pin_period = fast_period[k];
        end
      if (edge_time[SPD][i] - pin < 2.0 * pin_period - EPS)
        fail($sformatf("%0.3f us: spd changes %0.3f us after the pin, before the synchroniser",
                       us(edge_time[SPD][i]), us(edge_time[SPD][i] - pin)));
      checked++;
    end
    if (checked < 6)
      fail($sformatf("spd changed %0d times, expected at least 6", checked));
  endtask

  task automatic finish_bench();
    $display("failures = %0d", failures);
    $finish;
  endtask

  // Stop a bench that hangs
  initial begin
    #(TIME_LIMIT);
    fail("bench did not finish within its time limit");
    finish_bench();
  end

endmodule
