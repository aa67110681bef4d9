`timescale 1ns / 1fs

module sweep;

  real rf_emf, vout;
  logic [3:0] lim_code [1:5];
  logic [4:0] slope_code;

  moult dut (
    .rf_emf(rf_emf),
    .lim1_code(lim_code[1]), .lim2_code(lim_code[2]), .lim3_code(lim_code[3]), .lim4_code(lim_code[4]),
    .lim5_code(lim_code[5]),
    .slope_code(slope_code),
    .vout(vout)
  );

  // available power in dBm to the peak open-circuit voltage of the 50 ohm source
  function automatic real emf(real dbm);
    return $sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10));
  endfunction

  function automatic bit finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic real plus_real(string name, real default_value);
    string text, rest;
    real value;

    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "sweep: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int plus_int(string name, int default_value);
    string text, rest;
    int value;

    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if ($sscanf(text, "%d%s", value, rest) != 1) $fatal(1, "sweep: +%s=%s is not a whole number", name, text);
    return value;
  endfunction

  // a time in ns, or with a unit of p, n or u
  function automatic real plus_time(string name, real default_value);
    string text, unit;
    real value;
    int n;

    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    n = $sscanf(text, "%f%s", value, unit);
    if (n == 2 && unit == "p") return value * 1e-3;
    if (n == 1 || (n == 2 && unit == "n")) return value;
    if (n == 2 && unit == "u") return value * 1e3;
    $fatal(1, "sweep: +%s=%s is not a time", name, text);
  endfunction

  initial begin
    string params, text, rest;
    real from, to, step, hold, low, high, pin;
    int codes [5];
    int slope, levels, rows, bad;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "sweep: +params=FILE is required");
    dut.load(params);

    // codes
    codes = '{8, 8, 8, 8, 8};
    if ($value$plusargs("lim=%s", text)
        && $sscanf(text, "%d,%d,%d,%d,%d%s", codes[0], codes[1], codes[2], codes[3], codes[4], rest) != 5)
      $fatal(1, "sweep: +lim=%s is not five codes", text);
    foreach (codes[k]) begin
      if (codes[k] < 0 || codes[k] > 15) $fatal(1, "sweep: LIM%0d_CODE %0d is outside 0 to 15", k + 1, codes[k]);
      lim_code[k + 1] = codes[k];
    end
    slope = plus_int("slope", 16);
    if (slope < 0 || slope > 31) $fatal(1, "sweep: SLOPE_CODE %0d is outside 0 to 31", slope);
    slope_code = slope;

    // level step in time, sampled after the filter's update at each row
    if ($test$plusargs("step_from=")) begin
      low = plus_real("step_from", -40);
      high = plus_real("step_to", -10);
      hold = plus_time("hold", 20);
      if (hold < 0.05) $fatal(1, "sweep: a hold of %g ns is shorter than one row", hold);
      rows = $rtoi(3 * hold / 0.05 + 0.5);
      rf_emf = emf(low);
      for (int i = 1; i <= rows; i++) begin
        #0.05;
        #0;
        if (!finite(vout)) bad++;
        $display("time_ns = %.4f", $realtime);
        $display("vout_v = %.7g", vout);
        rf_emf = emf($realtime >= hold && $realtime < 2 * hold ? high : low);
      end
      if (bad > 0) $fatal(1, "sweep: %0d rows without a finite output", bad);
      $display("step_done = %0d", rows);
      $finish(0);
    end

    // power sweep on the settled output
    from = plus_real("from", -60);
    to = plus_real("to", 0);
    step = plus_real("step", 1);
    if (step <= 0 || to < from) $fatal(1, "sweep: from %g to %g by %g does not rise", from, to, step);
    levels = $rtoi($floor((to - from) / step + 1e-9)) + 1;
    for (int i = 0; i < levels; i++) begin
      pin = from + i * step;
      rf_emf = emf(pin);
      #0.001;
      if (!finite(dut.v_dc)) bad++;
      $display("pin_dbm = %.7g", pin);
      $display("vout_v = %.7g", dut.v_dc);
    end
    if (bad > 0) $fatal(1, "sweep: %0d levels without a finite output", bad);
    $display("sweep_done = %0d", levels);
    $finish(0);
  end

endmodule
