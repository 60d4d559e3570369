module lenmux_tb;
  import lenmux_blocks::dt_s;
  import lenmux_blocks::pi;

  localparam real edge_s = 10e-12;
  localparam real fullscale_v = 0.4;
  localparam real clock_v = 0.4;
  localparam real step_time_s = 100e-12;
  localparam real delay_clock_start_s = 250e-12;
  localparam real delay_stop_s = 450e-12;
  localparam real pattern_clock_start_s = 60e-12;
  localparam real rest_level = -1;
  localparam real gain_drive_v = 0.01;
  localparam real gain_frequency_hz = 1e9;
  localparam real gain_stop_s = 4e-9;

  typedef string fields_t[$];

  lenmux dut();

  string params_path, pattern_path, samples_path, wave_path;
  bit gain_run;
  real skew_s;

  real rate_hz, period_s;
  int symbols_a[$], symbols_b[$];
  real mean_a, mean_b;
  real data_delay_s, clock_delay_s;
  real pattern_delay_s;

  function automatic fields_t split(string line);
    fields_t fields;
    string field = "";
    for (int i = 0; i < line.len(); i++)
      if (line[i] inside {" ", "\t", "\n", "\r"}) begin
        if (field != "") fields.push_back(field);
        field = "";
      end else field = {field, line[i]};
    if (field != "") fields.push_back(field);
    return fields;
  endfunction

  // Plusargs can't be listed in SystemVerilog, so unknown ones are found on
  // the command line in /proc.
  task automatic read_arguments();
    int file, character;
    string argument, key, text;
    fields_t arguments;
    bit given[string];

    file = $fopen("/proc/self/cmdline", "r");
    if (file == 0) $fatal(1, "lenmux_tb: cannot read /proc/self/cmdline to check the arguments");
    argument = "";
    character = $fgetc(file);
    while (character != -1) begin
      if (character == 0) begin
        arguments.push_back(argument);
        argument = "";
      end else argument = {argument, 8'(character)};
      character = $fgetc(file);
    end
    $fclose(file);
    foreach (arguments[i]) begin
      if (i == 0 || arguments[i].substr(0, 10) == "+verilator+") continue;
      key = arguments[i];
      for (int j = arguments[i].len() - 1; j >= 0; j--) if (arguments[i][j] == "=") key = arguments[i].substr(0, j);
      if (!(key inside {"+params=", "+pattern=", "+samples=", "+wave=", "+skew_ps=", "+gain"})
          || (key != "+gain" && key == arguments[i]))
        $fatal(1, "lenmux_tb: unknown or empty argument %s", arguments[i]);
      if (given.exists(key)) $fatal(1, "lenmux_tb: %s given twice", key);
      given[key] = 1;
    end

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "lenmux_tb: +params=FILE is required");
    gain_run = given.exists("+gain");
    if (!$value$plusargs("pattern=%s", pattern_path)) pattern_path = "";
    if (!$value$plusargs("samples=%s", samples_path)) samples_path = "";
    if (!$value$plusargs("wave=%s", wave_path)) wave_path = "";
    skew_s = 0;
    if ($value$plusargs("skew_ps=%s", text)) begin
      if (!dut.is_number(text)) $fatal(1, "lenmux_tb: +skew_ps=%s is not a number", text);
      skew_s = text.atoreal() * 1e-12;
    end
    if (gain_run && (given.exists("+pattern=") || given.exists("+samples=") || given.exists("+wave=") || given.exists("+skew_ps=")))
      $fatal(1, "lenmux_tb: +gain takes no pattern, samples, wave or skew");
    if (!gain_run && pattern_path == "") $fatal(1, "lenmux_tb: +pattern=FILE is required");
  endtask

  // the project's pattern file: comments, then rate, a and b lines
  task automatic read_pattern(string path);
    int file, number;
    string line;
    fields_t fields;
    bit seen[string];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lenmux_tb: cannot read pattern %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      line = dut.trim(line);
      if (line == "" || line[0] == "#") continue;
      fields = split(line);
      if (!(fields[0] inside {"rate", "a", "b"}))
        $fatal(1, "lenmux_tb: pattern %s line %0d is unknown: %s", path, number, fields[0]);
      if (seen.exists(fields[0])) $fatal(1, "lenmux_tb: pattern %s repeats its %s line", path, fields[0]);
      seen[fields[0]] = 1;
      if (fields[0] == "rate") begin
        if (fields.size() != 2 || !dut.is_number(fields[1]))
          $fatal(1, "lenmux_tb: pattern %s line %0d holds no rate", path, number);
        rate_hz = fields[1].atoreal();
        continue;
      end
      if (fields.size() < 2) $fatal(1, "lenmux_tb: pattern %s line %0d holds no symbols", path, number);
      for (int i = 1; i < fields.size(); i++) begin
        if (fields[i].len() != 1 || !(fields[i][0] inside {"0", "1", "2", "3"}))
          $fatal(1, "lenmux_tb: pattern %s line %0d holds symbol %s", path, number, fields[i]);
        if (fields[0] == "a") symbols_a.push_back(fields[i].atoi());
        else symbols_b.push_back(fields[i].atoi());
      end
    end
    $fclose(file);
    if (!seen.exists("rate") || !seen.exists("a") || !seen.exists("b"))
      $fatal(1, "lenmux_tb: pattern %s needs rate, a and b lines", path);
    if (symbols_a.size() != symbols_b.size())
      $fatal(1, "lenmux_tb: pattern %s has paths of unequal length", path);
    if (rate_hz <= 0) $fatal(1, "lenmux_tb: pattern %s has a rate that is not positive", path);
    // the bench's clock pulse needs a flat part between its edges
    if (1 / rate_hz < 2 * edge_s) $fatal(1, "lenmux_tb: pattern %s has a rate above %g", path, 1 / (2 * edge_s));
    period_s = 1 / rate_hz;

    mean_a = 0;
    mean_b = 0;
    foreach (symbols_a[i]) begin
      mean_a += level(symbols_a[i]) / symbols_a.size();
      mean_b += level(symbols_b[i]) / symbols_b.size();
    end
  endtask

  function automatic real level(int symbol);
    return (2 * symbol - 3) / 3.0;
  endfunction

  function automatic real ramp(real t, real from_s, real to_s, real from_level, real to_level);
    if (t <= from_s) return from_level;
    if (t >= to_s) return to_level;
    return from_level + (to_level - from_level) * (t - from_s) / (to_s - from_s);
  endfunction

  // vclock times vclock_gate of the transistor bench
  function automatic real clock(real t, real start_s, real rest);
    real from_s = start_s - edge_s / 2;
    real phase, value;
    if (t < from_s) value = 1;
    else begin
      phase = (t - from_s) - period_s * $floor((t - from_s) / period_s);
      if (phase < edge_s) value = 1 - 2 * phase / edge_s;
      else if (phase < period_s / 2) value = -1;
      else if (phase < period_s / 2 + edge_s) value = -1 + 2 * (phase - period_s / 2) / edge_s;
      else value = 1;
    end
    return clock_v * value * ramp(t, from_s, start_s + edge_s / 2, rest, 1);
  endfunction

  // vpattern, from the start of its first symbol
  function automatic real pattern(real t, bit path_b);
    int count = symbols_a.size();
    int boundary = $rtoi($floor(t / period_s + 0.5));
    int index;
    if (boundary >= 1 && boundary < count && t > boundary * period_s - edge_s / 2
        && t < boundary * period_s + edge_s / 2)
      return ramp(t, boundary * period_s - edge_s / 2, boundary * period_s + edge_s / 2,
                  level(path_b ? symbols_b[boundary - 1] : symbols_a[boundary - 1]),
                  level(path_b ? symbols_b[boundary] : symbols_a[boundary]));
    index = (t <= 0) ? 0 : $rtoi($floor(t / period_s));
    if (index > count - 1) index = count - 1;
    return level(path_b ? symbols_b[index] : symbols_a[index]);
  endfunction

  // vpattern blended with vhold and vrest, in units of full scale
  function automatic real data(real t, bit path_b);
    real start_s = pattern_delay_s + (path_b ? period_s / 2 : 0);
    real end_s = start_s + symbols_a.size() * period_s;
    real hold = ramp(t, start_s - edge_s / 2, start_s + edge_s / 2, 1, 0)
              + ramp(t, end_s - edge_s / 2, end_s + edge_s / 2, 0, 1);
    real rest = ramp(t, pattern_delay_s + period_s, pattern_delay_s + period_s + edge_s,
                     path_b ? mean_b : mean_a, rest_level);
    return pattern(t - start_s, path_b) * (1 - hold) + rest * hold;
  endfunction

  // run 2: data delay with the clock static, then clock delay
  task automatic run_delays();
    real t, out, last, crossing_s;
    real rise_3_s = delay_clock_start_s + period_s / 2 + 3 * period_s;
    int count = $rtoi(delay_stop_s / dt_s + 0.5);
    bit data_found = 0;
    bit clock_found = 0;

    dut.settle(-fullscale_v, -fullscale_v, clock(0, delay_clock_start_s, 1));
    last = dut.out;
    for (int k = 1; k <= count; k++) begin
      t = k * dt_s;
      out = dut.step(fullscale_v * ramp(t, step_time_s - edge_s / 2, step_time_s + edge_s / 2, -1, 1),
                     -fullscale_v, clock(t, delay_clock_start_s, 1));
      if (last < 0 && out >= 0) begin
        crossing_s = t - dt_s * out / (out - last);
        if (!data_found && crossing_s > step_time_s) begin
          data_delay_s = crossing_s - step_time_s;
          data_found = 1;
        end
        if (!clock_found && crossing_s > rise_3_s) begin
          clock_delay_s = crossing_s - rise_3_s;
          clock_found = 1;
        end
      end
      last = out;
    end
    if (!data_found) $fatal(1, "lenmux_tb: the output never rises after the data step");
    if (!clock_found) $fatal(1, "lenmux_tb: the output never rises after the fourth clock edge");
    $display("data_delay_ps = %.6f", data_delay_s * 1e12);
    $display("clock_delay_ps = %.6f", clock_delay_s * 1e12);
  endtask

  // run 3: the pattern from a steady state with the clock at its crossing
  task automatic run_pattern();
    real first_rise_s = pattern_clock_start_s + period_s / 2 + 4 * period_s;
    real first_sample_s = first_rise_s + clock_delay_s + period_s / 4;
    real sample_step_s = period_s / 2;
    int samples = 2 * symbols_a.size();
    real stop_s = first_sample_s + (samples + 1) * sample_step_s + 4 * period_s + 2e-12;
    int count = $rtoi($ceil(stop_s / dt_s));
    int samples_file = 0;
    int wave_file = 0;
    int next = 0;
    real t, out, last, sample_s;

    pattern_delay_s = first_rise_s + clock_delay_s - data_delay_s - period_s / 4 + skew_s;
    $display("first_sample_s = %.12e", first_sample_s);
    $display("sample_step_s = %.12e", sample_step_s);
    if (samples_path != "") begin
      samples_file = $fopen(samples_path, "w");
      if (samples_file == 0) $fatal(1, "lenmux_tb: cannot write %s", samples_path);
    end
    if (wave_path != "") begin
      wave_file = $fopen(wave_path, "w");
      if (wave_file == 0) $fatal(1, "lenmux_tb: cannot write %s", wave_path);
    end

    dut.settle(fullscale_v * data(0, 0), fullscale_v * data(0, 1), clock(0, pattern_clock_start_s, 0));
    last = dut.out;
    if (wave_file != 0) $fdisplay(wave_file, "%.9e %.9e", 0.0, last);
    for (int k = 1; k <= count; k++) begin
      t = k * dt_s;
      out = dut.step(fullscale_v * data(t, 0), fullscale_v * data(t, 1), clock(t, pattern_clock_start_s, 0));
      sample_s = first_sample_s + next * sample_step_s;
      while (next < samples && sample_s <= t) begin
        if (samples_file != 0)
          $fdisplay(samples_file, "%.12e %.9e %0d", sample_s, last + (out - last) * (sample_s - t + dt_s) / dt_s,
                    (next % 2 == 0) ? symbols_a[next / 2] : symbols_b[next / 2]);
        next++;
        sample_s = first_sample_s + next * sample_step_s;
      end
      if (wave_file != 0 && k % 4 == 0) $fdisplay(wave_file, "%.9e %.9e", t, out);
      last = out;
    end
    if (next < samples) $fatal(1, "lenmux_tb: the run ended before sample %0d", next);
    if (samples_file != 0) $fclose(samples_file);
    if (wave_file != 0) $fclose(wave_file);
  endtask

  // Gain from the pins to the output at 1 GHz, by correlation over the last
  // half of the run, which holds a whole number of periods.
  task automatic run_gain(bit path_b, output real gain_db);
    real ck = path_b ? -clock_v : clock_v;
    int count = $rtoi(gain_stop_s / dt_s + 0.5);
    real t, drive, out, in_phase, quadrature, amplitude;
    int used = 0;

    in_phase = 0;
    quadrature = 0;
    dut.settle(0, 0, ck);
    for (int k = 1; k <= count; k++) begin
      t = k * dt_s;
      drive = gain_drive_v * $sin(2 * pi * gain_frequency_hz * t);
      out = dut.step(path_b ? 0 : drive, path_b ? drive : 0, ck);
      if (k > count / 2) begin
        in_phase += out * $sin(2 * pi * gain_frequency_hz * t);
        quadrature += out * $cos(2 * pi * gain_frequency_hz * t);
        used++;
      end
    end
    amplitude = 2 * $sqrt(in_phase * in_phase + quadrature * quadrature) / used;
    gain_db = 20 * $log10(amplitude / (dut.input_ratio_v_per_v * gain_drive_v));
  endtask

  initial begin
    real gain_a_db, gain_b_db;
    read_arguments();
    dut.load(params_path);
    if (gain_run) begin
      run_gain(0, gain_a_db);
      run_gain(1, gain_b_db);
      $display("gain_a_db = %.6f", gain_a_db);
      $display("gain_b_db = %.6f", gain_b_db);
    end else begin
      read_pattern(pattern_path);
      run_delays();
      run_pattern();
    end
    $finish(0);
  end

endmodule
