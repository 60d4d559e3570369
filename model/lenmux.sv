package lenmux_blocks;

  localparam real dt_s = 0.25e-12;
  localparam real pi = 3.14159265358979323846;

  // Every filter is discretised exactly for an input that is linear between
  // samples, so a pole far above 1/dt passes the input through instead of
  // ringing as a bilinear pole near z = -1 would.

  // matrix exponential by scaling and squaring
  function automatic void expm(input real m[4][4], output real e[4][4]);
    real scaled[4][4], term[4][4], product[4][4];
    real norm, row;
    int squarings;

    norm = 0;
    for (int i = 0; i < 4; i++) begin
      row = 0;
      for (int j = 0; j < 4; j++) row += (m[i][j] < 0) ? -m[i][j] : m[i][j];
      if (row > norm) norm = row;
    end
    squarings = 0;
    while (norm > 0.5) begin
      norm /= 2;
      squarings++;
    end

    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) begin
        scaled[i][j] = m[i][j] / (2.0 ** squarings);
        term[i][j] = (i == j) ? 1.0 : 0.0;
        e[i][j] = term[i][j];
      end

    // taylor series
    for (int k = 1; k <= 18; k++) begin
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) begin
          product[i][j] = 0;
          for (int n = 0; n < 4; n++) product[i][j] += term[i][n] * scaled[n][j];
        end
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) begin
          term[i][j] = product[i][j] / k;
          e[i][j] += term[i][j];
        end
    end

    repeat (squarings) begin
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) begin
          product[i][j] = 0;
          for (int n = 0; n < 4; n++) product[i][j] += e[i][n] * e[n][j];
        end
      e = product;
    end
  endfunction

  // The first sample that each block sees fills it with its DC solution, so
  // the model starts in its steady state for its first inputs.

  class delay_line;
    real samples[];
    int head;
    int whole;
    real fraction;
    bit primed;

    function new(real delay_s);
      real steps = delay_s / dt_s;
      whole = $rtoi($floor(steps + 1e-9));
      fraction = steps - whole;
      if (fraction < 1e-9) fraction = 0;
      samples = new[whole + 2];
    endfunction

    function real next(real value);
      int size = samples.size();
      if (!primed) begin
        foreach (samples[i]) samples[i] = value;
        primed = 1;
      end
      head = (head + 1) % size;
      samples[head] = value;
      return (1 - fraction) * samples[(head - whole + size) % size]
           + fraction * samples[(head - whole - 1 + size) % size];
    endfunction
  endclass

  // 1 / (1 + s/w)
  class lag;
    real decay;
    real ramp;
    real state;
    real last;
    bit primed;

    function new(real w);
      decay = $exp(-w * dt_s);
      ramp = 1 - (1 - decay) / (w * dt_s);
    endfunction

    function real next(real value);
      if (!primed) begin
        state = value;
        last = value;
        primed = 1;
      end
      state = decay * state + (1 - decay) * last + ramp * (value - last);
      last = value;
      return state;
    endfunction
  endclass

  // (1 + s/wz) / (1 + s/(q w0) + s^2/w0^2), wz <= 0 for no zero. The states
  // are scaled so that the first one equals the input at DC and the second
  // is zero there.
  class resonator;
    real transition[2][2];
    real hold[2];
    real ramp[2];
    real weight[2];
    real state[2];
    real last;
    bit primed;

    function new(real w0, real q, real wz);
      real augmented[4][4], exponential[4][4];
      foreach (augmented[i, j]) augmented[i][j] = 0;
      augmented[0][1] = w0 * dt_s;
      augmented[1][0] = -w0 * dt_s;
      augmented[1][1] = -w0 * dt_s / q;
      augmented[1][2] = w0 * dt_s;
      augmented[2][3] = 1;
      expm(augmented, exponential);
      for (int i = 0; i < 2; i++) begin
        for (int j = 0; j < 2; j++) transition[i][j] = exponential[i][j];
        hold[i] = exponential[i][2];
        ramp[i] = exponential[i][3];
      end
      weight[0] = 1;
      weight[1] = (wz > 0) ? w0 / wz : 0;
    endfunction

    function real next(real value);
      real previous[2];
      if (!primed) begin
        state[0] = value;
        state[1] = 0;
        last = value;
        primed = 1;
      end
      previous = state;
      for (int i = 0; i < 2; i++)
        state[i] = transition[i][0] * previous[0] + transition[i][1] * previous[1]
                 + hold[i] * last + ramp[i] * (value - last);
      last = value;
      return weight[0] * state[0] + weight[1] * state[1];
    endfunction
  endclass

endpackage

module lenmux;
  import lenmux_blocks::*;

  real input_ratio_v_per_v;
  real path_a_gain_v_per_v;
  real path_a_compression_per_v2;
  real path_a_offset_mv;
  real path_a_delay_ps;
  real path_a_pole_ghz;
  real path_a_q;
  real path_a_zero_ghz;
  real path_b_gain_v_per_v;
  real path_b_compression_per_v2;
  real path_b_offset_mv;
  real path_b_delay_ps;
  real path_b_pole_ghz;
  real path_b_q;
  real path_b_zero_ghz;
  real clock_delay_ps;
  real select_skew_ps;
  real select_edge_ps;
  real select_pole_ghz;
  real select_q;
  real glitch_a_pct;
  real glitch_b_pct;
  real glitch_width_ps;
  real glitch_delay_ps;
  real driver_gain_v_per_v;
  real driver_compression_per_v2;
  real driver_offset_mv;
  real driver_delay_ps;
  real driver_pole_ghz;
  real driver_q;
  real driver_zero_ghz;
  real thermal_tail_pct;
  real thermal_tau_ns;

  string names[33] = '{
    "input_ratio_v_per_v",
    "path_a_gain_v_per_v", "path_a_compression_per_v2", "path_a_offset_mv", "path_a_delay_ps",
    "path_a_pole_ghz", "path_a_q", "path_a_zero_ghz",
    "path_b_gain_v_per_v", "path_b_compression_per_v2", "path_b_offset_mv", "path_b_delay_ps",
    "path_b_pole_ghz", "path_b_q", "path_b_zero_ghz",
    "clock_delay_ps", "select_skew_ps", "select_edge_ps", "select_pole_ghz", "select_q",
    "glitch_a_pct", "glitch_b_pct", "glitch_width_ps", "glitch_delay_ps",
    "driver_gain_v_per_v", "driver_compression_per_v2", "driver_offset_mv", "driver_delay_ps",
    "driver_pole_ghz", "driver_q", "driver_zero_ghz",
    "thermal_tail_pct", "thermal_tau_ns"
  };

  delay_line path_a_line, path_b_line, driver_line;
  resonator path_a_filter, path_b_filter, select_filter, driver_filter;
  lag thermal_filter;

  // selector edges still in progress, oldest first
  real edge_time_s[$];
  real edge_change[$];
  real edge_glitch[$];
  real select_settled;
  real ck_last;
  longint steps;
  real out;

  function automatic bit is_number(string text);
    int index = 0;
    int digits = 0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
    while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
      index++;
      digits++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
        index++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      digits = 0;
      if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
      while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
        index++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return index == text.len();
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && (text[first] inside {" ", "\t", "\n", "\r"})) first++;
    while (last >= first && (text[last] inside {" ", "\t", "\n", "\r"})) last--;
    return (first > last) ? "" : text.substr(first, last);
  endfunction

  function void load(string path);
    real value[string];
    bit known[string];
    string line, name, text;
    int file, number, equals;

    foreach (names[i]) known[names[i]] = 1;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lenmux: cannot read parameters %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      line = trim(line);
      if (line == "" || line[0] == "#") continue;
      equals = -1;
      for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "=") equals = i;
      if (equals <= 0) $fatal(1, "lenmux: %s line %0d is not name = value: %s", path, number, line);
      name = trim(line.substr(0, equals - 1));
      text = (equals + 1 < line.len()) ? trim(line.substr(equals + 1, line.len() - 1)) : "";
      if (!known.exists(name)) $fatal(1, "lenmux: %s line %0d has an unknown parameter %s", path, number, name);
      if (value.exists(name)) $fatal(1, "lenmux: %s line %0d repeats %s", path, number, name);
      if (!is_number(text)) $fatal(1, "lenmux: %s line %0d: %s is not a number: %s", path, number, name, text);
      value[name] = text.atoreal();
    end
    $fclose(file);
    foreach (names[i])
      if (!value.exists(names[i])) $fatal(1, "lenmux: %s has no %s", path, names[i]);

    input_ratio_v_per_v = value["input_ratio_v_per_v"];
    path_a_gain_v_per_v = value["path_a_gain_v_per_v"];
    path_a_compression_per_v2 = value["path_a_compression_per_v2"];
    path_a_offset_mv = value["path_a_offset_mv"];
    path_a_delay_ps = value["path_a_delay_ps"];
    path_a_pole_ghz = value["path_a_pole_ghz"];
    path_a_q = value["path_a_q"];
    path_a_zero_ghz = value["path_a_zero_ghz"];
    path_b_gain_v_per_v = value["path_b_gain_v_per_v"];
    path_b_compression_per_v2 = value["path_b_compression_per_v2"];
    path_b_offset_mv = value["path_b_offset_mv"];
    path_b_delay_ps = value["path_b_delay_ps"];
    path_b_pole_ghz = value["path_b_pole_ghz"];
    path_b_q = value["path_b_q"];
    path_b_zero_ghz = value["path_b_zero_ghz"];
    clock_delay_ps = value["clock_delay_ps"];
    select_skew_ps = value["select_skew_ps"];
    select_edge_ps = value["select_edge_ps"];
    select_pole_ghz = value["select_pole_ghz"];
    select_q = value["select_q"];
    glitch_a_pct = value["glitch_a_pct"];
    glitch_b_pct = value["glitch_b_pct"];
    glitch_width_ps = value["glitch_width_ps"];
    glitch_delay_ps = value["glitch_delay_ps"];
    driver_gain_v_per_v = value["driver_gain_v_per_v"];
    driver_compression_per_v2 = value["driver_compression_per_v2"];
    driver_offset_mv = value["driver_offset_mv"];
    driver_delay_ps = value["driver_delay_ps"];
    driver_pole_ghz = value["driver_pole_ghz"];
    driver_q = value["driver_q"];
    driver_zero_ghz = value["driver_zero_ghz"];
    thermal_tail_pct = value["thermal_tail_pct"];
    thermal_tau_ns = value["thermal_tau_ns"];

    // ranges
    if (path_a_delay_ps < 0 || path_b_delay_ps < 0 || driver_delay_ps < 0)
      $fatal(1, "lenmux: %s has a negative delay", path);
    if (path_a_pole_ghz <= 0 || path_b_pole_ghz <= 0 || select_pole_ghz <= 0 || driver_pole_ghz <= 0)
      $fatal(1, "lenmux: %s has a pole that is not positive", path);
    if (path_a_q <= 0 || path_b_q <= 0 || select_q <= 0 || driver_q <= 0)
      $fatal(1, "lenmux: %s has a q that is not positive", path);
    if (select_edge_ps <= 0 || glitch_width_ps <= 0 || thermal_tau_ns <= 0)
      $fatal(1, "lenmux: %s has an edge, glitch width or thermal time constant that is not positive", path);
  endfunction

  function automatic real selected(real ck);
    return (ck > 0) ? 1.0 : (ck < 0) ? 0.0 : 0.5;
  endfunction

  // Starts every block afresh, so that the next evaluation settles it.
  function void settle(real src_a, real src_b, real ck);
    path_a_line = new(path_a_delay_ps * 1e-12);
    path_b_line = new(path_b_delay_ps * 1e-12);
    path_a_filter = new(2 * pi * path_a_pole_ghz * 1e9, path_a_q, 2 * pi * path_a_zero_ghz * 1e9);
    path_b_filter = new(2 * pi * path_b_pole_ghz * 1e9, path_b_q, 2 * pi * path_b_zero_ghz * 1e9);
    driver_line = new(driver_delay_ps * 1e-12);
    driver_filter = new(2 * pi * driver_pole_ghz * 1e9, driver_q, 2 * pi * driver_zero_ghz * 1e9);
    select_filter = new(2 * pi * select_pole_ghz * 1e9, select_q, 0);
    thermal_filter = new(1 / (thermal_tau_ns * 1e-9));
    edge_time_s.delete();
    edge_change.delete();
    edge_glitch.delete();
    select_settled = selected(ck);
    ck_last = ck;
    steps = 0;
    evaluate(src_a, src_b, ck);
  endfunction

  function real step(real src_a, real src_b, real ck);
    steps++;
    evaluate(src_a, src_b, ck);
    return out;
  endfunction

  function void evaluate(real src_a, real src_b, real ck);
    real now_s, crossing_s, change, tau_s, distance;
    real v_a, v_b, u_a, u_b, y_a, y_b, s, bump, z, w1, w;

    now_s = steps * dt_s;

    // pins
    v_a = input_ratio_v_per_v * src_a;
    v_b = input_ratio_v_per_v * src_b;

    // path response
    u_a = path_a_filter.next(path_a_line.next(v_a));
    u_b = path_b_filter.next(path_b_line.next(v_b));

    // path static
    y_a = path_a_gain_v_per_v * (u_a - path_a_compression_per_v2 * u_a * u_a * u_a) + path_a_offset_mv / 1000;
    y_b = path_b_gain_v_per_v * (u_b - path_b_compression_per_v2 * u_b * u_b * u_b) + path_b_offset_mv / 1000;

    // selector edges from clock crossings
    if (selected(ck) != selected(ck_last)) begin
      change = selected(ck) - selected(ck_last);
      if (ck_last == 0) crossing_s = now_s - dt_s;
      else if (ck == 0) crossing_s = now_s;
      else crossing_s = now_s - dt_s + dt_s * ck_last / (ck_last - ck);
      edge_time_s.push_back(crossing_s + (clock_delay_ps - ((change > 0) ? 0.5 : -0.5) * select_skew_ps) * 1e-12);
      edge_change.push_back(change);
      // a half edge, from or to a clock resting at its crossing, gets half a glitch
      edge_glitch.push_back(((change > 0) ? change * glitch_a_pct : -change * glitch_b_pct) / 100);
    end
    ck_last = ck;

    // selector weight and glitch
    tau_s = select_edge_ps * 1e-12 / (2 * $atanh(0.8));
    while (edge_time_s.size() > 0 && now_s - edge_time_s[0] > 20 * tau_s
           && now_s - edge_time_s[0] - glitch_delay_ps * 1e-12 > 7 * glitch_width_ps * 1e-12) begin
      select_settled += edge_change.pop_front();
      void'(edge_time_s.pop_front());
      void'(edge_glitch.pop_front());
    end
    s = select_settled;
    bump = 0;
    foreach (edge_time_s[i]) begin
      s += edge_change[i] * (0.5 + 0.5 * $tanh((now_s - edge_time_s[i]) / tau_s));
      distance = ((now_s - edge_time_s[i]) * 1e12 - glitch_delay_ps) / glitch_width_ps;
      bump += edge_glitch[i] * $exp(-distance * distance);
    end
    s = select_filter.next(s);

    // core node: the glitch follows what both paths carry, since it comes
    // from both quads conducting at once
    z = s * y_a + (1 - s) * y_b + bump * (y_a + y_b) / 2;

    // output driver
    w1 = driver_gain_v_per_v * (z - driver_compression_per_v2 * z * z * z) + driver_offset_mv / 1000;
    w = driver_filter.next(driver_line.next(w1));

    // self-heating tail
    out = w + thermal_tail_pct / 100 * thermal_filter.next(w);
  endfunction

endmodule
