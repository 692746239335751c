// Column model testbench in slow mode

`timescale 1ns / 1ps

module sawcol_model_tb;

  localparam realtime CLOCK_PERIOD = 250.0;
  localparam realtime ROW_TIME = 400_000.0;
  localparam realtime RESET_TIME = 20_000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fast = 1'b0;
  logic rs, tg, r, s, y, az, c1, c2, spd, smp;
  real col, vcm, outp, outn;

  real reset_levels[$];
  real signal_levels[$];
  int row;
  integer out_file;

  sawcol_seq sequencer (
      .clk(clk), .rst_n(rst_n), .fast(fast),
      .rs(rs), .tg(tg), .r(r), .s(s), .y(y), .az(az),
      .c1(c1), .c2(c2), .spd(spd), .smp(smp)
  );

  sawcol_model model (
      .r(r), .s(s), .y(y), .az(az), .smp(smp),
      .col(col), .vcm(vcm), .outp(outp), .outn(outn)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // Read the column's reset and signal level of every row
  task automatic load_levels(input string path);
    integer file, count;
    string line;
    real reset_level, signal_level;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sawcol_model_tb: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%g %g", reset_level, signal_level);
      if (count != 2) $fatal(1, "sawcol_model_tb: bad level line '%s'", line);
      reset_levels.push_back(reset_level);
      signal_levels.push_back(signal_level);
    end
    $fclose(file);
    if (reset_levels.size() == 0) $fatal(1, "sawcol_model_tb: %s holds no rows", path);
  endtask

  initial begin
    string levels_path, out_path;
    if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "sawcol_model_tb: no +levels=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "sawcol_model_tb: no +out=FILE");
    load_levels(levels_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "sawcol_model_tb: cannot write %s", out_path);
    $display("sawcol_model_tb: %0d rows", reset_levels.size());
    vcm = 0.9;
    row = 0;
    col = reset_levels[0];
    #(RESET_TIME) rst_n = 1'b1;

    // Stop when the rows do not arrive
    #(ROW_TIME * (reset_levels.size() + 2));
    $fatal(1, "sawcol_model_tb: row %0d never reached the ADC's sample", row);
  end

  // Give the column its reset level with RS and its signal level with TG
  always @(posedge rs) col = reset_levels[row];
  always @(posedge tg) col = signal_levels[row];

  // Record each row at the ADC's sample. The outputs are read 1 ps after
  // smp falls, because the model takes its own sample on that edge.
  always @(negedge smp) begin
    #0.001;
    if (rst_n) begin
      $fdisplay(out_file, "row %0d %.9e %.9e %.9e %.9e", row, reset_levels[row], signal_levels[row], outp, outn);
      row = row + 1;
      if (row == reset_levels.size()) begin
        $fclose(out_file);
        $display("sawcol_model_tb: done");
        $finish;
      end
    end
  end

endmodule
