`timescale 1ns / 1fs

module moult #(
  parameter string PARAMS = "",
  parameter real STEP_NS = 0.005
) (
  input real rf_emf,
  input logic [3:0] lim1_code, lim2_code, lim3_code, lim4_code, lim5_code,
  input logic [4:0] slope_code,
  output real vout
);

  localparam real PI = 3.141592653589793;
  localparam real NAN = 0.0 / 0.0;
  localparam int STAGE = 1, RECT = 6, RECT0 = 7, SUMMER = 8;

  // from the parameter file
  string corner;
  real rsource, rterm, f0, q;
  int tail_ref, slope_ref;
  real tail [16];
  real slope [32];
  real x [$], y [$];
  int first [1:8], count [1:8];
  bit loaded;

  // chain
  wire [19:0] lim_codes = {lim5_code, lim4_code, lim3_code, lim2_code, lim1_code};
  real v_pad, slope_scale, d, v_dc = NAN;
  real stage_scale [1:5];
  real amplitude [1:6];
  real current [0:5];

  function automatic bit finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  // secant of a table in log amplitude between points i and i + 1
  function automatic real secant(int i);
    return (y[i + 1] - y[i]) / $ln(x[i + 1] / x[i]);
  endfunction

  // tangent at point i for a monotone cubic, zero where the secants change sign
  function automatic real tangent(int i, int low, int high);
    real left, right;

    if (i == low) return secant(i);
    if (i == high) return secant(i - 1);
    left = secant(i - 1);
    right = secant(i);
    if (left * right <= 0) return 0;
    return 2 / (1 / left + 1 / right);
  endfunction

  // table lookup, a monotone cubic in log amplitude, because straight pieces put kinks into the law that a
  // trim reads as knees
  function automatic real curve(int kind, real a);
    int i = first[kind];
    int last = first[kind] + count[kind] - 1;
    real idle = y[i];
    real h, t;
    int low;

    if (x[i] == 0) i++;
    low = i;
    if (a >= x[last]) return y[last];
    if (a <= x[i]) return kind < RECT ? a * y[i] / x[i] : idle + (y[i] - idle) * (a / x[i]) ** 2;
    while (x[i + 1] < a) i++;
    h = $ln(x[i + 1] / x[i]);
    t = $ln(a / x[i]) / h;
    return (2 * t ** 3 - 3 * t ** 2 + 1) * y[i] + (t ** 3 - 2 * t ** 2 + t) * h * tangent(i, low, last)
         + (-2 * t ** 3 + 3 * t ** 2) * y[i + 1] + (t ** 3 - t ** 2) * h * tangent(i + 1, low, last);
  endfunction

  // stage k, from its own input amplitude
  function automatic real gain(int k, real a);
    return curve(STAGE + k - 1, a);
  endfunction

  function automatic real rect(real v);
    return curve(RECT, v);
  endfunction

  function automatic real rect0(real v);
    return curve(RECT0, v);
  endfunction

  function automatic real summer(real sum);
    int i = first[SUMMER];
    int last = first[SUMMER] + count[SUMMER] - 1;

    while (i < last - 1 && x[i + 1] < sum) i++;
    return y[i] + (y[i + 1] - y[i]) * (sum - x[i]) / (x[i + 1] - x[i]);
  endfunction

  // parameter file
  int fd;
  string file;
  string keywords [$] = '{"corner", "rsource", "rterm", "tail_ref", "tail", "slope_ref", "slope", "stage1",
                          "stage2", "stage3", "stage4", "stage5", "rect", "rect0", "summer", "filter", "end"};

  function automatic void require(bit ok, string message);
    if (!ok) $fatal(1, "%s: %s", file, message);
  endfunction

  function automatic string token(string what);
    string text;

    if ($fscanf(fd, "%s", text) != 1) $fatal(1, "%s: the file ends where %s was expected", file, what);
    return text;
  endfunction

  function automatic bit digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // $sscanf and atoreal both take a leading number and ignore the rest, and atoreal reads nan and inf
  function automatic bit numeric(string text);
    int i = 0, digits = 0, point = 0;

    if (text.len() > 0 && (text[0] == "+" || text[0] == "-")) i++;
    for (; i < text.len(); i++)
      if (digit(text[i])) digits++;
      else if (text[i] == "." && !point) point = 1;
      else break;
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      for (; i < text.len() && digit(text[i]); i++) digits++;
      if (digits == 0) return 0;
    end
    return i == text.len() && finite(text.atoreal());
  endfunction

  function automatic real number(string what);
    string text = token(what);

    foreach (keywords[k])
      if (text == keywords[k]) $fatal(1, "%s: found keyword %s where %s was expected", file, text, what);
    if (!numeric(text)) $fatal(1, "%s: %s is '%s', which is not a number", file, what, text);
    return text.atoreal();
  endfunction

  function automatic int whole(string what, int low, int high);
    real value = number(what);

    if (low == high) require(value == low, $sformatf("%s must be %0d, not %g", what, low, value));
    require(value == $floor(value) && value >= low && value <= high,
            $sformatf("%s must be a whole number from %0d to %0d, not %g", what, low, high, value));
    return int'(value);
  endfunction

  task automatic keyword(string key);
    string text = token({"keyword ", key});

    require(text == key, $sformatf("expected keyword %s, found '%s'", key, text));
  endtask

  task automatic pairs(int kind, string key, int least);
    int n;

    keyword(key);
    n = whole({key, " count"}, least, 10000);
    first[kind] = x.size();
    count[kind] = n;
    for (int k = 1; k <= n; k++) begin
      x.push_back(number($sformatf("%s input %0d of %0d", key, k, n)));
      y.push_back(number($sformatf("%s output %0d of %0d", key, k, n)));
      require(k == 1 || x[x.size() - 1] > x[x.size() - 2], $sformatf("%s inputs must increase (pair %0d)", key, k));
    end
  endtask

  task automatic load(string name);
    file = name;
    fd = $fopen(file, "r");
    require(fd != 0, "cannot open the parameter file");
    x.delete();
    y.delete();

    keyword("corner");
    corner = token("the corner name");
    keyword("rsource");
    rsource = number("rsource");
    keyword("rterm");
    rterm = number("rterm");
    require(rsource >= 0 && rterm > 0, "rsource and rterm must be positive");

    keyword("tail_ref");
    tail_ref = whole("tail_ref", 0, 15);
    keyword("tail");
    void'(whole("tail count", 16, 16));
    foreach (tail[k]) begin
      tail[k] = number($sformatf("tail current %0d", k));
      require(tail[k] > 0, "tail currents must be positive");
    end
    keyword("slope_ref");
    slope_ref = whole("slope_ref", 0, 31);
    keyword("slope");
    void'(whole("slope count", 32, 32));
    foreach (slope[k]) begin
      slope[k] = number($sformatf("slope scale %0d", k));
      require(slope[k] > 0, "slope scales must be positive");
    end

    for (int k = 1; k <= 5; k++) begin
      pairs(STAGE + k - 1, $sformatf("stage%0d", k), 1);
      require(x[first[STAGE + k - 1]] > 0 || (count[STAGE + k - 1] > 1 && y[first[STAGE + k - 1]] == 0),
              $sformatf("the stage%0d table needs a point above zero, and a zero input must give zero", k));
    end
    pairs(RECT, "rect", 2);
    require(x[first[RECT]] == 0, "the rect table must begin at zero amplitude");
    pairs(RECT0, "rect0", 2);
    require(x[first[RECT0]] == 0, "the rect0 table must begin at zero amplitude");
    pairs(SUMMER, "summer", 2);

    keyword("filter");
    f0 = number("filter f0");
    q = number("filter q");
    require(f0 > 0 && q > 0, "filter f0 and q must be positive");
    keyword("end");
    $fclose(fd);
    loaded = 1;
  endtask

  initial if (PARAMS != "") load(PARAMS);

  // static output
  always begin
    v_dc = NAN;
    if (loaded && !$isunknown(lim_codes) && !$isunknown(slope_code) && finite(rf_emf) && rf_emf >= 0) begin
      slope_scale = slope[slope_code] / slope[slope_ref];
      v_pad = rf_emf * rterm / (rsource + rterm);
      amplitude[1] = v_pad;
      current[0] = slope_scale * rect0(v_pad);
      d = current[0] - slope_scale * rect0(0);
      for (int k = 1; k <= 5; k++) begin
        stage_scale[k] = tail[lim_codes[4 * k - 4 +: 4]] / tail[tail_ref];
        amplitude[k + 1] = stage_scale[k] * gain(k, amplitude[k]);
        current[k] = slope_scale * rect(amplitude[k + 1]);
        d += current[k] - slope_scale * rect(0);
      end
      // the summer table holds two standing currents at slope_ref (six rectifiers less four replica units),
      // which scale with the slope code as the rectifiers' own do
      d += (slope_scale - 1) * (rect0(0) + rect(0));
      v_dc = summer(d);
    end
    @(loaded, rf_emf, lim_codes, slope_code);
  end

  // filter, y'' = w0^2 (v_dc - y) - (w0 / q) y'
  // vout starts settled, and a fault holds it at nan until the inputs are valid again, when it restarts settled
  initial begin
    real w0, dt, rate;

    vout = NAN;
    wait (loaded);
    w0 = 2 * PI * f0;
    dt = STEP_NS * 1e-9;
    forever begin
      #(STEP_NS);
      if (!finite(vout)) begin
        vout = v_dc;
        rate = 0;
      end else begin
        rate += dt * (w0 * w0 * (v_dc - vout) - w0 / q * rate);
        vout += dt * rate;
      end
    end
  end

endmodule
