module moret_model;

  localparam real PI = 3.14159265358979323846;

  string names[$] = '{
    "period_s", "steps", "code", "settle", "samples", "seed",
    "vin_v", "tone_v", "tone_hz", "tone_phase_rad", "test_v", "test_hz", "test_phase_rad",
    "rc1_fixed_s", "rc1_bit0_s", "rc1_bit1_s", "rc1_bit2_s", "rc1_bit3_s", "rc1_bit4_s",
    "gain1", "excess1_s", "limit1_v", "offset1_v", "dac1_ratio", "noise1_v_rthz",
    "rc2_fixed_s", "rc2_bit0_s", "rc2_bit1_s", "rc2_bit2_s", "rc2_bit3_s", "rc2_bit4_s",
    "gain2", "excess2_s", "limit2_v", "offset2_v", "dac2_ratio", "noise2_v_rthz",
    "main_high_v", "main_low_v", "main_delay_s", "direct_high_v", "direct_low_v", "direct_delay_s",
    "weight_x2", "weight_direct", "weight_test", "summer_tau_s", "comparator_offset_v",
    "comparator_hysteresis_v"
  };
  string integer_names[$] = '{"steps", "code", "settle", "samples", "seed"};

  real value[string];
  longint count_of[string];

  // loop parameters
  real period, step;
  int steps, code;
  longint settle, samples;
  longint unsigned random_state;
  real vin, tone_v, tone_hz, tone_phase, test_v, test_hz, test_phase;
  real rc1, gain1, excess1, limit1, offset1, dac1_ratio, noise1;
  real rc2, gain2, excess2, limit2, offset2, dac2_ratio, noise2;
  real main_high, main_low, main_delay, direct_high, direct_low, direct_delay;
  real weight_x2, weight_direct, weight_test, summer_tau, comparator_offset, hysteresis;

  // loop state
  real x1, x1o, x2, x2o, v;
  real n1, n2;
  real u_now, w_now;
  real decay1, decay2, decay_summer;
  bit recording;
  real x1_peak, x2_peak;
  longint clipped1, clipped2;

  // noise generator
  bit spare_ready;
  real spare;

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit is_number(string text);
    int i = 0;
    bit digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits = 1; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits = 1; end
    end
    if (!digits) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      if (i == text.len() || !is_digit(text[i])) return 0;
      while (i < text.len() && is_digit(text[i])) i++;
    end
    return i == text.len();
  endfunction

  function automatic bit is_integer(string text);
    if (text.len() == 0 || text.len() > 18) return 0;
    foreach (text[i]) if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  function automatic longint to_integer(string text);
    longint result = 0;
    foreach (text[i]) result = result * 10 + longint'(text[i]) - longint'("0");
    return result;
  endfunction

  function automatic bit is_integer_name(string name);
    foreach (integer_names[i]) if (integer_names[i] == name) return 1;
    return 0;
  endfunction

  task automatic split(input string line, output string words[$]);
    int start = -1;
    words = {};
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i])) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  task automatic read_parameters(string path);
    int file, number = 0;
    string line, words[$];
    bit known[string];
    foreach (names[i]) known[names[i]] = 1;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
    while ($fgets(line, file) > 0) begin
      number++;
      split(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2) $fatal(1, "%s line %0d: expected a name and a value", path, number);
      if (!known.exists(words[0])) $fatal(1, "%s line %0d: unknown parameter %s", path, number, words[0]);
      if (value.exists(words[0])) $fatal(1, "%s line %0d: parameter %s given twice", path, number, words[0]);
      if (is_integer_name(words[0])) begin
        if (!is_integer(words[1])) $fatal(1, "%s line %0d: %s is not a non-negative integer", path, number, words[0]);
        count_of[words[0]] = to_integer(words[1]);
        value[words[0]] = real'(count_of[words[0]]);
      end else begin
        if (!is_number(words[1])) $fatal(1, "%s line %0d: %s is not a number", path, number, words[0]);
        value[words[0]] = words[1].atoreal();
      end
    end
    $fclose(file);

    foreach (names[i]) if (!value.exists(names[i])) $fatal(1, "%s: missing parameter %s", path, names[i]);
  endtask

  function automatic real bank(string prefix, int code);
    real rc = value[{prefix, "_fixed_s"}];
    for (int b = 0; b < 5; b++) if (code[b]) rc += value[$sformatf("%s_bit%0d_s", prefix, b)];
    return rc;
  endfunction

  task automatic require(bit condition, string message);
    if (!condition) $fatal(1, "parameter out of range: %s", message);
  endtask

  task automatic take_parameters();
    period = value["period_s"];
    require(count_of["steps"] >= 32 && count_of["steps"] <= 4096, "steps must lie in 32 to 4096");
    require(count_of["code"] <= 31, "code must lie in 0 to 31");
    steps = int'(count_of["steps"]);
    code = int'(count_of["code"]);
    settle = count_of["settle"];
    samples = count_of["samples"];
    random_state = longint'(count_of["seed"]);

    vin = value["vin_v"];
    tone_v = value["tone_v"];
    tone_hz = value["tone_hz"];
    tone_phase = value["tone_phase_rad"];
    test_v = value["test_v"];
    test_hz = value["test_hz"];
    test_phase = value["test_phase_rad"];

    require(period > 0, "period_s must be positive");
    require(samples >= 1, "samples must be at least 1");

    rc1 = bank("rc1", code);
    gain1 = value["gain1"];
    excess1 = value["excess1_s"];
    limit1 = value["limit1_v"];
    offset1 = value["offset1_v"];
    dac1_ratio = value["dac1_ratio"];
    noise1 = value["noise1_v_rthz"];

    rc2 = bank("rc2", code);
    gain2 = value["gain2"];
    excess2 = value["excess2_s"];
    limit2 = value["limit2_v"];
    offset2 = value["offset2_v"];
    dac2_ratio = value["dac2_ratio"];
    noise2 = value["noise2_v_rthz"];

    require(rc1 > 0 && rc2 > 0, "integrator RC at this code must be positive");
    require(gain1 > 0 && gain2 > 0, "OTA gains must be positive");
    require(excess1 >= 0 && excess2 >= 0, "excess delays must not be negative");
    require(limit1 > 0 && limit2 > 0, "output limits must be positive");
    require(noise1 >= 0 && noise2 >= 0, "noise densities must not be negative");

    main_high = value["main_high_v"];
    main_low = value["main_low_v"];
    main_delay = value["main_delay_s"];
    direct_high = value["direct_high_v"];
    direct_low = value["direct_low_v"];
    direct_delay = value["direct_delay_s"];
    require(main_delay > -period && main_delay < period, "main_delay_s must lie inside one period either way");
    require(direct_delay >= 0 && direct_delay < period, "direct_delay_s must lie in [0, period_s)");

    weight_x2 = value["weight_x2"];
    weight_direct = value["weight_direct"];
    weight_test = value["weight_test"];
    summer_tau = value["summer_tau_s"];
    comparator_offset = value["comparator_offset_v"];
    hysteresis = value["comparator_hysteresis_v"];
    require(summer_tau >= 0, "summer_tau_s must not be negative");
  endtask

  // xorshift64* seeded through splitmix64, Box-Muller with the second draw kept
  function automatic longint unsigned mixed(longint unsigned seed);
    longint unsigned z = seed + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return z == 0 ? 64'h2545F4914F6CDD1D : z;
  endfunction

  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // sources
  function automatic real input_at(real t);
    return tone_v == 0 ? vin : vin + tone_v * $sin(2.0 * PI * tone_hz * t + tone_phase);
  endfunction

  function automatic real test_at(real t);
    return test_v == 0 ? 0.0 : test_v * $sin(2.0 * PI * test_hz * t + test_phase);
  endfunction

  function automatic real level(bit y, real high, real low);
    return y ? high : low;
  endfunction

  // first-order lag driven by an input that moves linearly from start to stop over dt
  function automatic real lag(real y, real start, real stop, real dt, real tau, real decay);
    real slope;
    if (tau == 0) return stop;
    slope = (stop - start) * tau / dt;
    return stop - slope + (y - start + slope) * decay;
  endfunction

  function automatic real magnitude(real x);
    return x < 0 ? -x : x;
  endfunction

  function automatic real clip(real x, real limit);
    return x > limit ? limit : (x < -limit ? -limit : x);
  endfunction

  // one interval of constant DAC outputs m and d, ending at t
  task automatic advance(real dt, real t, real m, real d, bit whole);
    real u_next, w_next, leak, x1_next, x1o_next, x2_next, x2o_next, into_summer, out_of_summer;
    real lag1, lag2, lag_summer;

    u_next = input_at(t);
    w_next = test_at(t);
    lag1 = whole ? decay1 : (excess1 == 0 ? 0.0 : $exp(-dt / excess1));
    lag2 = whole ? decay2 : (excess2 == 0 ? 0.0 : $exp(-dt / excess2));
    lag_summer = whole ? decay_summer : (summer_tau == 0 ? 0.0 : $exp(-dt / summer_tau));

    // integrator 1
    leak = dt / (gain1 * rc1);
    x1_next = (x1 * (1 - leak / 2)
               + dt * ((u_now + u_next) / 2 + n1 - offset1 - dac1_ratio * m) / rc1) / (1 + leak / 2);
    x1_next = clip(x1_next, limit1);
    x1o_next = lag(x1o, x1, x1_next, dt, excess1, lag1);

    // integrator 2
    leak = dt / (gain2 * rc2);
    x2_next = (x2 * (1 - leak / 2)
               + dt * ((x1o + x1o_next) / 2 + n2 - offset2 - dac2_ratio * m) / rc2) / (1 + leak / 2);
    x2_next = clip(x2_next, limit2);
    x2o_next = lag(x2o, x2, x2_next, dt, excess2, lag2);

    // summer
    into_summer = weight_x2 * x2o - weight_direct * d + weight_test * w_now;
    out_of_summer = weight_x2 * x2o_next - weight_direct * d + weight_test * w_next;
    v = lag(v, into_summer, out_of_summer, dt, summer_tau, lag_summer);

    x1 = x1_next;
    x1o = x1o_next;
    x2 = x2_next;
    x2o = x2o_next;
    u_now = u_next;
    w_now = w_next;
  endtask

  // one period after decision k, split at the DAC edges that fall inside a step
  task automatic run_period(real start, real main_edge, real main_before, real main_after,
                            real direct_before, real direct_after);
    real from, to, cut;
    for (int j = 0; j < steps; j++) begin
      from = j * step;
      to = (j + 1) * step;
      if (main_edge > from && main_edge < to || direct_delay > from && direct_delay < to) begin
        while (from < to) begin
          cut = to;
          if (main_edge > from && main_edge < cut) cut = main_edge;
          if (direct_delay > from && direct_delay < cut) cut = direct_delay;
          advance(cut - from, start + cut, from >= main_edge ? main_after : main_before,
                  from >= direct_delay ? direct_after : direct_before, 0);
          from = cut;
        end
      end else begin
        advance(step, start + to, from >= main_edge ? main_after : main_before,
                from >= direct_delay ? direct_after : direct_before, 1);
      end

      if (recording) begin
        if (magnitude(x1) > x1_peak) x1_peak = magnitude(x1);
        if (magnitude(x2) > x2_peak) x2_peak = magnitude(x2);
        if (magnitude(x1) >= limit1) clipped1++;
        if (magnitude(x2) >= limit2) clipped2++;
      end
    end
  endtask

  function automatic string rate_text(real fs);
    if (magnitude(fs - $floor(fs + 0.5)) < 1e-6) return $sformatf("%0d", longint'($floor(fs + 0.5)));
    return $sformatf("%.17g", fs);
  endfunction

  initial begin
    string parameter_path, out_path, trace_path, line;
    int out_file, trace_file;
    bit y, y_last, y_before_last;
    real start, threshold, noise_scale1, noise_scale2;
    real main_edge, main_before, main_after;

    if (!$value$plusargs("params=%s", parameter_path)) $fatal(1, "missing +params=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "missing +out=FILE");
    if (!$value$plusargs("trace=%s", trace_path)) trace_path = "";

    read_parameters(parameter_path);
    take_parameters();

    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_path);
    $fwrite(out_file, "moret-bitstream 1 samples=%0d fs=%s\n", samples, rate_text(1.0 / period));
    trace_file = 0;
    if (trace_path != "") begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "cannot write %s", trace_path);
    end

    step = period / steps;
    decay1 = excess1 == 0 ? 0.0 : $exp(-step / excess1);
    decay2 = excess2 == 0 ? 0.0 : $exp(-step / excess2);
    decay_summer = summer_tau == 0 ? 0.0 : $exp(-step / summer_tau);
    noise_scale1 = noise1 / $sqrt(2.0 * period);
    noise_scale2 = noise2 / $sqrt(2.0 * period);
    random_state = mixed(random_state);
    spare_ready = 0;

    // start from rest with the last decisions high
    x1 = 0;
    x1o = 0;
    x2 = 0;
    x2o = 0;
    y_last = 1;
    y_before_last = 1;
    u_now = input_at(0);
    w_now = test_at(0);
    // a summer without lag has no state, so it starts at its input
    v = summer_tau == 0 ? -weight_direct * direct_high + weight_test * w_now : 0.0;
    x1_peak = 0;
    x2_peak = 0;
    clipped1 = 0;
    clipped2 = 0;
    line = "";

    for (longint k = 0; k < settle + samples; k++) begin
      start = k * period;
      recording = k >= settle;

      // comparator with hysteresis about its offset
      threshold = comparator_offset - hysteresis / 2 * (y_last ? 1.0 : -1.0);
      y = v > threshold;
      if (recording) begin
        line = {line, y ? "1" : "0"};
        if (line.len() == 64 || k == settle + samples - 1) begin
          $fwrite(out_file, "%s\n", line);
          line = "";
        end
        if (trace_file != 0) $fwrite(trace_file, "%.12e\n", v);
      end

      n1 = noise1 == 0 ? 0.0 : noise_scale1 * gaussian();
      n2 = noise2 == 0 ? 0.0 : noise_scale2 * gaussian();

      // main DAC moves to y[k-1] at main_delay_s into this period, or early to y[k] when negative
      if (main_delay >= 0) begin
        main_edge = main_delay;
        main_before = level(y_before_last, main_high, main_low);
        main_after = level(y_last, main_high, main_low);
      end else begin
        main_edge = period + main_delay;
        main_before = level(y_last, main_high, main_low);
        main_after = level(y, main_high, main_low);
      end

      run_period(start, main_edge, main_before, main_after,
                 level(y_last, direct_high, direct_low), level(y, direct_high, direct_low));

      y_before_last = y_last;
      y_last = y;
    end

    $fclose(out_file);
    if (trace_file != 0) $fclose(trace_file);

    $display("x1_peak_v = %.6e", x1_peak);
    $display("x2_peak_v = %.6e", x2_peak);
    $display("clipped1 = %0d", clipped1);
    $display("clipped2 = %0d", clipped2);
    $finish;
  end

endmodule
