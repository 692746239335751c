// Column phase sequencer

`timescale 1ns / 1ps

module sawcol_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic fast,
    output logic rs,
    output logic tg,
    output logic r,
    output logic s,
    output logic y,
    output logic az,
    output logic c1,
    output logic c2,
    output logic spd,
    output logic smp
);

  localparam int ROW_TICKS = 80;
  localparam int SLOW_CLOCKS = 20;

  localparam logic [2:0] RUN   = 3'd0;
  localparam logic [2:0] ENTRY = 3'd1;
  localparam logic [2:0] HOLD  = 3'd2;
  localparam logic [2:0] WAIT1 = 3'd3;
  localparam logic [2:0] WAIT2 = 3'd4;

  logic [2:0] state;
  logic [6:0] tick;
  logic [8:0] prescale;
  logic [8:0] tick_clocks;
  logic fast_meta, fast_sync;
  logic resumed;

  logic step;
  logic [6:0] next_tick;
  logic row_start;
  logic refresh;
  logic c1_next, c2_next;
  logic column_idle;
  wire tick_enable, sync_enable;
  wire tick_clk, sync_clk;

  // Advance one tick per clock in fast mode, per 20 clocks in slow mode.
  // In slow mode the ticks from the fall of R to the fall of S take one
  // clock (gaps and TG) and two clocks (S), so the floating diffusion leaks
  // for 8.5 us rather than 110 us between the samples, and tick 9 takes up
  // the clocks saved so the row stays 1600 clocks long. Outside RUN every
  // slow tick takes 20 clocks, so AZ rises 20 clocks after reset drops Y in
  // any tick, and C1 and C2 alternate at an even pace while reset is held.
  assign tick_clocks = (state != RUN) ? 9'(SLOW_CLOCKS)
                     : (tick >= 7'd22 && tick <= 7'd31) ? 9'd1
                     : (tick >= 7'd32 && tick <= 7'd43) ? 9'd2
                     : (tick == 7'd9) ? 9'(SLOW_CLOCKS + 10 * (SLOW_CLOCKS - 1) + 12 * (SLOW_CLOCKS - 2))
                     : 9'(SLOW_CLOCKS);
  // A count at or past the last clock of the tick steps, so a prescaler
  // that powers up out of range steps at once rather than wrapping.
  assign step = spd || prescale >= tick_clocks - 9'd1;
  assign next_tick = (tick == 7'(ROW_TICKS - 1)) ? 7'd0 : tick + 7'd1;
  assign row_start = next_tick == 7'd0;

  // Decode the refresh phases of the next tick
  assign refresh = next_tick < 7'd19 || next_tick > 7'd66;
  assign c1_next = next_tick[2:0] <= 3'd2;
  assign c2_next = next_tick[2:0] >= 3'd4 && next_tick[2:0] <= 3'd6;

  assign column_idle = {rs, tg, r, s, y, smp} == '0;

  // Gate the clock of every register but the prescaler. In slow mode the
  // tick enable passes the last clock of each tick, one in 20 for most
  // ticks. Reset asserted and every state but
  // RUN take each clock, so reset works from any state, power-up included.
  assign tick_enable = step || !rst_n || state != RUN;

  // The synchroniser also takes the two clocks ahead of each tick, so a row
  // start sees the pin as it was two clocks before, as a free-running pair
  // would. A prescaler count of at most 425 cannot carry out of nine bits.
  assign sync_enable = tick_enable || prescale + 9'd3 >= tick_clocks;

  sky130_fd_sc_hd__dlclkp_1 tick_gate (.CLK(clk), .GATE(tick_enable), .GCLK(tick_clk));
  sky130_fd_sc_hd__dlclkp_1 sync_gate (.CLK(clk), .GATE(sync_enable), .GCLK(sync_clk));

  // Count clocks of a slow tick on the free clock
  always_ff @(posedge clk) begin
    case (state)
      RUN: prescale <= (!rst_n || step) ? '0 : prescale + 9'd1;
      ENTRY: prescale <= step ? '0 : prescale + 9'd1;
      HOLD: begin
        if (!rst_n)
          prescale <= step ? '0 : prescale + 9'd1;
      end
      default: prescale <= '0;
    endcase
  end

  // Synchronise the speed pin
  always_ff @(posedge sync_clk) begin
    fast_meta <= fast;
    fast_sync <= fast_meta;
  end

  always_ff @(posedge tick_clk) begin
    case (state)
      RUN: begin
        if (!rst_n) begin
          // Drop Y and every column phase now and raise AZ one tick later.
          // The prescaler restarts, which makes that a whole tick in slow
          // mode too.
          {rs, tg, r, s, y, smp} <= '0;
          state <= ENTRY;
        end else if (step) begin
          tick <= next_tick;
          if (row_start)
            spd <= fast_sync;
          if (next_tick == 7'd3)
            resumed <= 1'b0;
          rs  <= next_tick >= 7'd1  && next_tick <= 7'd8;
          r   <= next_tick >= 7'd10 && next_tick <= 7'd21;
          tg  <= next_tick >= 7'd23 && next_tick <= 7'd30;
          s   <= next_tick >= 7'd32 && next_tick <= 7'd43;
          az  <= next_tick <= 7'd44 || next_tick >= 7'd67;
          y   <= next_tick >= 7'd46 && next_tick <= 7'd65;
          smp <= next_tick >= 7'd46 && next_tick <= 7'd64;
          c1  <= refresh && c1_next && !resumed;
          c2  <= refresh && c2_next;
        end
      end

      // Raise AZ on the first tick that starts with Y already low. Power-up
      // can land here with column phases high, so they are cleared too.
      ENTRY: begin
        {rs, tg, r, s, y, smp} <= '0;
        if (step && !y) begin
          tick <= next_tick;
          if (row_start)
            spd <= fast_sync;
          az <= 1'b1;
          c1 <= c1_next && !rst_n;
          c2 <= c2_next && !rst_n;
          if (rst_n)
            state <= WAIT1;
          else
            state <= HOLD;
        end
      end

      // Keep the refresh phases running while reset is held. A column phase
      // still high, or AZ low, can only come from power-up and goes back
      // through ENTRY.
      HOLD: begin
        if (!column_idle || !az) begin
          state <= ENTRY;
        end else if (rst_n) begin
          {c1, c2} <= '0;
          state <= WAIT1;
        end else if (step) begin
          tick <= next_tick;
          if (row_start)
            spd <= fast_sync;
          c1 <= c1_next;
          c2 <= c2_next;
        end
      end

      // Wait two clocks so the first row sees the synchronised speed
      WAIT1: begin
        {c1, c2} <= '0;
        if (rst_n)
          state <= WAIT2;
        else
          state <= HOLD;
      end

      WAIT2: begin
        if (rst_n) begin
          // Start the row at tick 0. C1 skips its first pulse, because C2
          // may have fallen less than a tick ago when reset was released.
          tick <= '0;
          spd <= fast_sync;
          resumed <= 1'b1;
          c1 <= 1'b0;
          state <= RUN;
        end else begin
          state <= HOLD;
        end
      end

      // Load a known state from power-up or an illegal code
      default: begin
        {rs, tg, r, s, y, smp, c1, c2} <= '0;
        az <= 1'b1;
        spd <= 1'b1;
        tick <= '0;
        resumed <= 1'b0;
        state <= HOLD;
      end
    endcase
  end

endmodule
