`timescale 1ns / 1fs

module tb;

  real rf_emf, vout;
  logic [3:0] lim_code [1:5];
  logic [4:0] slope_code;
  int passed, failed;

  moult #(.PARAMS("tests/cases/model_params.txt")) dut (
    .rf_emf(rf_emf),
    .lim1_code(lim_code[1]), .lim2_code(lim_code[2]), .lim3_code(lim_code[3]), .lim4_code(lim_code[4]),
    .lim5_code(lim_code[5]),
    .slope_code(slope_code),
    .vout(vout)
  );

  function automatic real emf(real dbm);
    return $sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10));
  endfunction

  function automatic bit finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  task automatic result(string name, bit ok, string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // within 1e-9 of the expected value, and never met by nan or infinity
  task automatic check(string name, real got, real want);
    result(name, finite(got) && magnitude(got - want) <= 1e-9 * magnitude(want),
           $sformatf("got %.9g, expected %.9g", got, want));
  endtask

  task automatic codes(int lim, int slope);
    for (int k = 1; k <= 5; k++) lim_code[k] = lim;
    slope_code = slope;
  endtask

  task automatic level(real amplitude);
    rf_emf = amplitude;
    #0.001;
  endtask

  initial begin
    real last, low, high, peak, peak_time, early, start, v_base;
    int rising, valid;

    codes(8, 16);
    #0.001;

    // tables, numbers worked by hand from the case file
    // the cubic's tangents: the secant at an end point, zero where the secants change sign, else their
    // harmonic mean; at the log midpoint it gives the mean of the two values plus h (m0 - m1) / 8
    check("stage 1 linear below the first point", dut.gain(1, 0.005), 0.01);
    check("stage 2 linear below the first point", dut.gain(2, 0.005), 0.02);
    check("stage 2 at the log midpoint of two points", dut.gain(2, $sqrt(0.001)), 0.265);
    check("stage 1 holds above the last point", dut.gain(1, 5), 0.4);
    check("stage 5 holds above the last point", dut.gain(5, 5), 0.4);
    check("rect idle current", dut.rect(0), 100e-6);
    check("rect square law below the first point", dut.rect(0.005), 102.5e-6);
    check("rect at the log midpoint of two points", dut.rect(0.2), 172.81344823e-6);
    check("rect holds above the last point", dut.rect(1), 200e-6);
    check("rect0 at the log midpoint of two points", dut.rect0($sqrt(0.1)), 110e-6);
    check("summer between points", dut.summer(250e-6), 0.65);
    check("summer extrapolates below the first point", dut.summer(-100e-6), 0.3);
    check("summer extrapolates above the last point", dut.summer(1.5e-3), 2.1);

    // chain at a small level, LIM1 up one code, LIM2 down one and the slope up four
    lim_code[1] = 9;
    lim_code[2] = 7;
    slope_code = 20;
    // 50 ohm source into the case file's 30 ohm termination, so a swap of the two reads 5/3 of this
    level(0.002 * 80 / 30);
    check("pad divider", dut.v_pad, 0.002);
    check("LIM1 input at the pad", dut.amplitude[1], 0.002);
    check("LIM1 output at code 9", dut.amplitude[2], 1.01 * 2 * 0.002);
    check("LIM2 output at code 7", dut.amplitude[3], 0.99 * 4 * 0.00404);
    check("REC0 current at slope code 20", dut.current[0], 1.04 * (50e-6 + 10e-6 * 0.02 ** 2));
    check("REC1 current at slope code 20", dut.current[1], 1.04 * (100e-6 + 10e-6 * 0.404 ** 2));

    // chain with every limiter and REC0 held at their last points
    codes(8, 16);
    level(4);
    check("saturated output", dut.v_dc, 0.9 + 0.6 * 110e-6 / 500e-6);
    slope_code = 20;
    level(4);
    // with the two standing currents of the summer table (REC0's and one REC's idle) scaled as well
    check("saturated output at slope code 20", dut.v_dc,
          0.9 + 0.6 * (1.04 * 610e-6 + 0.04 * 150e-6 - 500e-6) / 500e-6);

    // law
    codes(8, 16);
    rising = 0;
    for (int p = -60; p <= 0; p++) begin
      level(emf(p));
      if (finite(dut.v_dc) && (p == -60 || dut.v_dc > last)) rising++;
      last = dut.v_dc;
    end
    result("law rises over -60 to 0 dBm", rising == 61, $sformatf("%0d of 61 levels finite and rising", rising));

    // codes, with every stage short of its limit at -60 dBm
    for (int k = 1; k <= 5; k++) begin
      level(emf(-60));
      v_base = dut.v_dc;
      lim_code[k] = 9;
      level(emf(-60));
      high = dut.v_dc;
      lim_code[k] = 7;
      level(emf(-60));
      low = dut.v_dc;
      lim_code[k] = 8;
      result($sformatf("LIM%0d_CODE raises the output", k), finite(v_base) && low < v_base && v_base < high,
             $sformatf("codes 7, 8, 9 give %.9g, %.9g, %.9g", low, v_base, high));
    end
    slope_code = 15;
    level(emf(-20));
    low = dut.v_dc;
    slope_code = 17;
    level(emf(-20));
    high = dut.v_dc;
    slope_code = 16;
    level(emf(-20));
    result("SLOPE_CODE raises the output", finite(dut.v_dc) && low < dut.v_dc && dut.v_dc < high,
           $sformatf("codes 15, 16, 17 give %.9g, %.9g, %.9g", low, dut.v_dc, high));

    // filter, a -40 to -10 dBm step against Q = 0.6 at 200 MHz (0.88 % overshoot, peak 4.52 ns after)
    level(emf(-40));
    #30;
    low = vout;
    check("filter settles at -40 dBm", vout, dut.v_dc);
    level(emf(-10));
    high = dut.v_dc;
    start = $realtime;
    peak = vout;
    valid = 0;
    for (int i = 1; i <= 6000; i++) begin
      // the #0 reads vout after the filter's own step at the same time
      #0.005;
      #0;
      if (finite(vout)) valid++;
      if (i == 20) early = vout;
      if (vout > peak) begin
        peak = vout;
        peak_time = $realtime - start;
      end
    end
    result("filter output finite through the step", valid == 6000, $sformatf("%0d of 6000 samples finite", valid));
    result("filter holds 0.1 ns after the step", (early - low) / (high - low) < 0.05,
           $sformatf("moved %.3g of the step", (early - low) / (high - low)));
    result("filter overshoot", (peak - high) / (high - low) > 0.006 && (peak - high) / (high - low) < 0.012,
           $sformatf("%.3g of the step", (peak - high) / (high - low)));
    result("filter peak time", peak_time > 4 && peak_time < 5, $sformatf("%.4g ns", peak_time));
    check("filter settles at -10 dBm", vout, high);

    // faults
    lim_code[3] = 4'b1x01;
    #0.01;
    result("unknown LIM3_CODE bit gives nan", dut.v_dc != dut.v_dc && vout != vout, $sformatf("vout %g", vout));
    lim_code[3] = 8;
    slope_code = 5'bz0000;
    #0.01;
    result("floating SLOPE_CODE bit gives nan", dut.v_dc != dut.v_dc && vout != vout, $sformatf("vout %g", vout));
    slope_code = 16;
    level(0.0 / 0.0);
    #0.01;
    result("nan input gives nan", vout != vout, $sformatf("vout %g", vout));
    level(1.0 / 0.0);
    #0.01;
    result("infinite input gives nan", vout != vout, $sformatf("vout %g", vout));
    level(-0.1);
    #0.01;
    result("negative input gives nan", vout != vout, $sformatf("vout %g", vout));
    level(emf(-10));
    #0.01;
    check("output restarts settled after a fault", vout, high);

    $display("tb: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb: %0d checks failed", failed);
    $finish(0);
  end

endmodule
