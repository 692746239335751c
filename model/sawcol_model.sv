// Column real-number model

`timescale 1ns / 1ps

module sawcol_model (
    input  logic r,
    input  logic s,
    input  logic y,
    input  logic az,
    input  logic smp,
    input  real  col,
    input  real  vcm,
    output real  outp,
    output real  outn
);

  // Capacitors (F)
  real c_r, c_s, c_fp, c_fn;

  // OTA: DC gain (V/V), unity-gain frequency (Hz), differential slew
  // rate (V/s) and input offset (V)
  real a0, gbw, slew, vos;

  // Switch injection as a differential output offset, and the output
  // common mode against vcm (V)
  real injection, cm_offset;

  // Noise held with each sample, input-referred (V rms)
  real noise_r, noise_s, noise_az;

  integer seed;
  logic silent;

  // Row state
  real sample_r, sample_s, held_az;
  real vd, vd_start, vd_target;
  realtime y_start;

  // Read one parameter file of name and value lines, every name once
  task automatic load_parameters(input string path);
    string names[13] = '{"c_r", "c_s", "c_fp", "c_fn", "a0", "gbw", "slew", "vos",
                         "injection", "cm_offset", "noise_r", "noise_s", "noise_az"};
    real values[13];
    bit given[13];
    integer file, count, index;
    string line, name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sawcol_model: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %g", name, value);
      if (count != 2) $fatal(1, "sawcol_model: bad parameter line '%s'", line);
      index = -1;
      for (int i = 0; i < 13; i++)
        if (names[i] == name) index = i;
      if (index < 0) $fatal(1, "sawcol_model: unknown parameter %s", name);
      if (given[index]) $fatal(1, "sawcol_model: parameter %s is given twice", name);
      values[index] = value;
      given[index] = 1'b1;
    end
    $fclose(file);
    for (int i = 0; i < 13; i++)
      if (!given[i]) $fatal(1, "sawcol_model: parameter %s is missing from %s", names[i], path);

    c_r = values[0];
    c_s = values[1];
    c_fp = values[2];
    c_fn = values[3];
    a0 = values[4];
    gbw = values[5];
    slew = values[6];
    vos = values[7];
    injection = values[8];
    cm_offset = values[9];
    noise_r = values[10];
    noise_s = values[11];
    noise_az = values[12];
    if (c_r <= 0.0 || c_s <= 0.0 || c_fp <= 0.0 || c_fn <= 0.0 || a0 <= 0.0 || gbw <= 0.0 || slew <= 0.0)
      $fatal(1, "sawcol_model: a capacitor, the gain, the bandwidth or the slew rate is not positive");
    if (noise_r < 0.0 || noise_s < 0.0 || noise_az < 0.0)
      $fatal(1, "sawcol_model: a noise term is negative");
  endtask

  // Standard normal draw from the seeded generator
  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Charge conservation at INN and INP, equal to 2 C_R C_S / (C_F (C_R + C_S))
  // when both offset capacitors are C_F
  function automatic real gain();
    return c_r * c_s / (c_r + c_s) * (1.0 / c_fn + 1.0 / c_fp);
  endfunction

  // Loop time constant in Y, each input seeing its offset capacitor
  // against its sampling capacitor
  function automatic real tau();
    real c_f, c_in;
    c_f = (c_fp + c_fn) / 2.0;
    c_in = (c_r + c_s) / 2.0;
    return 1.0 / (2.0 * 3.141592653589793 * gbw * c_f / (c_f + c_in));
  endfunction

  // Output after a time in Y: slewing until the step left is within the
  // linear range of one time constant, then single-pole settling
  function automatic real settled(real start, real target, real elapsed);
    real step, linear, slewing;
    step = target - start;
    linear = slew * tau();
    if (step < 0.0 ? -step <= linear : step <= linear)
      return target - step * $exp(-elapsed / tau());
    slewing = ((step < 0.0 ? -step : step) - linear) / slew;
    if (elapsed < slewing)
      return start + (step < 0.0 ? -slew : slew) * elapsed;
    return target - (step < 0.0 ? -linear : linear) * $exp(-(elapsed - slewing) / tau());
  endfunction

  // Output in AZ, the OTA as a unity-gain buffer of its own offset
  function automatic real autozero_output();
    return a0 * vos / (1.0 + a0);
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "sawcol_model: no +params=FILE");
    load_parameters(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    silent = $test$plusargs("silent");
    if (silent) begin
      noise_r = 0.0;
      noise_s = 0.0;
      noise_az = 0.0;
    end
    vd = autozero_output();
  end

  // Sample the column at the falls of R and S, and the OTA's noise when AZ opens
  always @(negedge r) sample_r = col + noise_r * normal();
  always @(negedge s) sample_s = col + noise_s * normal();
  always @(negedge az) held_az = noise_az * normal();

  // Close the feedback: charge transfer, finite gain with its offset
  // residue 2 (Vos - Vout) / A, and the switches' injection
  always @(posedge y) begin
    y_start = $realtime;
    vd_start = vd;
    vd_target = (gain() * (sample_r - sample_s + held_az) + 2.0 * vos / a0) / (1.0 + 2.0 / a0) + injection;
  end

  // Output at the ADC's sample and when the feedback opens
  always @(negedge smp) vd = settled(vd_start, vd_target, ($realtime - y_start) * 1.0e-9);
  always @(negedge y) vd = settled(vd_start, vd_target, ($realtime - y_start) * 1.0e-9);

  // Back to the offset in AZ
  always @(posedge az) vd = autozero_output();

  assign outp = vcm + cm_offset + vd / 2.0;
  assign outn = vcm + cm_offset - vd / 2.0;

endmodule
