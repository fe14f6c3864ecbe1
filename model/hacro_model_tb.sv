// Testbench of the channel model. It reads the parameter file and the dC stimulus named by its
// plusargs, runs the channel on the tick clock and writes OUT averaged over blocks of carrier
// periods. Any fault in either file stops the run through $fatal.

module hacro_model_tb
  import hacro_model_pkg::*;
;

  localparam int KEY_COUNT = 46;
  localparam string KEYS[KEY_COUNT] = '{
    "carrier_period_s", "dn_open_s", "dn_close_s", "dp_open_s", "dp_close_s",
    "csa_c1_v_per_ff", "csa_c2_v_per_ff2", "csa_c3_v_per_ff3", "csa_centre_v", "csa_low_v",
    "csa_high_v", "csa_tau_s", "csa_droop_tau_s",
    "gain_g1", "gain_g2_per_v", "gain_g3_per_v2", "gain_offset_v", "gain_low_v", "gain_high_v",
    "gain_tau_s",
    "inv_k1", "inv_k2_per_v", "inv_k3_per_v2", "inv_offset_v", "inv_low_v", "inv_high_v", "inv_tau_s",
    "switch_r_ohm", "demod_hold_tau_s", "demod_kick_v", "demod_kick_k1", "demod_kick_k2_per_v",
    "demod_kick_k3_per_v2",
    "lpf_r1_ohm", "lpf_r2_ohm", "lpf_c1_f", "lpf_c2_f", "lpf_gain", "lpf_offset_v", "lpf_low_v", "lpf_high_v",
    "fe_white_v2_hz", "fe_corner_hz", "be_white_v2_hz", "be_corner_hz",
    "offset_sigma_v"
  };

  logic            clk = 1'b0;
  logic            load = 1'b0;
  params_t         p;
  real             values[string];
  int              ticks_per_period = 160;
  longint unsigned seed = 1;
  logic            noise_on = 1'b0;
  int              average_periods = 1;
  real             tick_s;
  longint          total_ticks;
  string           out_path;
  int              out_file;
  real             breakpoint_s[$];
  real             breakpoint_ff[$];
  int              segment = 0;

  longint          tick = 0;
  real             dcf_ff;
  logic            period_end;
  real             out_v;
  int              periods = 0;
  real             out_sum_v = 0.0;
  real             dcf_sum_ff = 0.0;
  longint          block_ticks = 0;

  hacro_model_channel channel (
    .clk, .load, .p, .ticks_per_period, .seed, .noise_on, .dcf_ff, .period_end, .out_v
  );

  // text helpers
  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\r" || c == "\n";
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    return first > last ? "" : text.substr(first, last);
  endfunction

  function automatic string strip_comment(string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] == "#")
        return i == 0 ? "" : text.substr(0, i - 1);
    return text;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // [+-]digits[.digits][e[+-]digits], or with digits only after the point
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_name(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!(is_digit(text[i]) || (text[i] >= "a" && text[i] <= "z") || (text[i] >= "A" && text[i] <= "Z")
            || text[i] == "_"))
        return 0;
    return 1;
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value < 1.0e308 && value > -1.0e308;
  endfunction

  function automatic real to_real(string text, string where);
    real value;
    if (!is_number(text) || $sscanf(text, "%f", value) != 1)
      $fatal(1, "%s: '%s' is not a number", where, text);
    if (!is_finite(value))
      $fatal(1, "%s: '%s' is not a finite number", where, text);
    return value;
  endfunction

  function automatic void split_words(string text, ref string words[$]);
    int start = -1;
    words.delete();
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || is_space(text[i])) begin
        if (start >= 0) words.push_back(text.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  // parameter file
  task automatic read_params(string path);
    int file;
    int line_number = 0;
    string line, text, name, value_text;
    int equals;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "parameter file %s: cannot be opened", path);
    while ($fgets(line, file) > 0) begin
      line_number++;
      text = trim(strip_comment(line));
      if (text.len() == 0) continue;
      equals = -1;
      for (int i = 0; i < text.len(); i++)
        if (text[i] == "=") begin
          if (equals >= 0)
            $fatal(1, "%s line %0d: more than one '=' in '%s'", path, line_number, text);
          equals = i;
        end
      if (equals <= 0 || equals == text.len() - 1)
        $fatal(1, "%s line %0d: expected 'name = value', found '%s'", path, line_number, text);
      name = trim(text.substr(0, equals - 1));
      value_text = trim(text.substr(equals + 1, text.len() - 1));
      if (!is_name(name))
        $fatal(1, "%s line %0d: '%s' is not a key name", path, line_number, name);
      if (values.exists(name) != 0)
        $fatal(1, "%s line %0d: key %s given twice", path, line_number, name);
      values[name] = to_real(value_text, $sformatf("%s line %0d, key %s", path, line_number, name));
    end
    $fclose(file);
    if (line_number == 0)
      $fatal(1, "parameter file %s: empty", path);
  endtask

  function automatic bit known_key(string name);
    foreach (KEYS[i])
      if (KEYS[i] == name) return 1;
    return 0;
  endfunction

  function automatic real need(string name);
    if (values.exists(name) == 0)
      $fatal(1, "parameter file: key %s is missing", name);
    return values[name];
  endfunction

  function automatic params_t params_from(string path);
    params_t loaded;
    string name;
    if (values.first(name) != 0)
      do
        if (!known_key(name))
          $fatal(1, "parameter file %s: unknown key %s", path, name);
      while (values.next(name) != 0);
    foreach (KEYS[i])
      void'(need(KEYS[i]));

    loaded.carrier_period_s = values["carrier_period_s"];
    loaded.dn_open_s = values["dn_open_s"];
    loaded.dn_close_s = values["dn_close_s"];
    loaded.dp_open_s = values["dp_open_s"];
    loaded.dp_close_s = values["dp_close_s"];
    loaded.csa_c1_v_per_ff = values["csa_c1_v_per_ff"];
    loaded.csa_c2_v_per_ff2 = values["csa_c2_v_per_ff2"];
    loaded.csa_c3_v_per_ff3 = values["csa_c3_v_per_ff3"];
    loaded.csa_centre_v = values["csa_centre_v"];
    loaded.csa_low_v = values["csa_low_v"];
    loaded.csa_high_v = values["csa_high_v"];
    loaded.csa_tau_s = values["csa_tau_s"];
    loaded.csa_droop_tau_s = values["csa_droop_tau_s"];
    loaded.gain_g1 = values["gain_g1"];
    loaded.gain_g2_per_v = values["gain_g2_per_v"];
    loaded.gain_g3_per_v2 = values["gain_g3_per_v2"];
    loaded.gain_offset_v = values["gain_offset_v"];
    loaded.gain_low_v = values["gain_low_v"];
    loaded.gain_high_v = values["gain_high_v"];
    loaded.gain_tau_s = values["gain_tau_s"];
    loaded.inv_k1 = values["inv_k1"];
    loaded.inv_k2_per_v = values["inv_k2_per_v"];
    loaded.inv_k3_per_v2 = values["inv_k3_per_v2"];
    loaded.inv_offset_v = values["inv_offset_v"];
    loaded.inv_low_v = values["inv_low_v"];
    loaded.inv_high_v = values["inv_high_v"];
    loaded.inv_tau_s = values["inv_tau_s"];
    loaded.switch_r_ohm = values["switch_r_ohm"];
    loaded.demod_hold_tau_s = values["demod_hold_tau_s"];
    loaded.demod_kick_v = values["demod_kick_v"];
    loaded.demod_kick_k1 = values["demod_kick_k1"];
    loaded.demod_kick_k2_per_v = values["demod_kick_k2_per_v"];
    loaded.demod_kick_k3_per_v2 = values["demod_kick_k3_per_v2"];
    loaded.lpf_r1_ohm = values["lpf_r1_ohm"];
    loaded.lpf_r2_ohm = values["lpf_r2_ohm"];
    loaded.lpf_c1_f = values["lpf_c1_f"];
    loaded.lpf_c2_f = values["lpf_c2_f"];
    loaded.lpf_gain = values["lpf_gain"];
    loaded.lpf_offset_v = values["lpf_offset_v"];
    loaded.lpf_low_v = values["lpf_low_v"];
    loaded.lpf_high_v = values["lpf_high_v"];
    loaded.fe_white_v2_hz = values["fe_white_v2_hz"];
    loaded.fe_corner_hz = values["fe_corner_hz"];
    loaded.be_white_v2_hz = values["be_white_v2_hz"];
    loaded.be_corner_hz = values["be_corner_hz"];
    loaded.offset_sigma_v = values["offset_sigma_v"];
    return loaded;
  endfunction

  // value checks
  task automatic require_positive(string name);
    if (!(values[name] > 0.0))
      $fatal(1, "parameter file: %s = %g must be positive", name, values[name]);
  endtask

  task automatic require_not_negative(string name);
    if (values[name] < 0.0)
      $fatal(1, "parameter file: %s = %g must not be negative", name, values[name]);
  endtask

  task automatic require_window(string name, real open_s, real close_s);
    if (open_s < 0.0 || open_s >= p.carrier_period_s)
      $fatal(1, "parameter file: the %s window opens %g s after its plate edge, outside one period", name,
             open_s);
    if (!(close_s > open_s))
      $fatal(1, "parameter file: the %s window has zero or negative duty (%g to %g s)", name, open_s,
             close_s);
    if (close_s - open_s > 0.5 * p.carrier_period_s * (1.0 + 1e-9))
      $fatal(1, "parameter file: the %s window (%g to %g s) is longer than half a period", name, open_s,
             close_s);
  endtask

  task automatic require_range(string block, real low_v, real high_v);
    if (!(high_v > low_v))
      $fatal(1, "parameter file: %s limits are empty (low %g V, high %g V)", block, low_v, high_v);
  endtask

  task automatic require_resolved(string name, real tau_s);
    if (tau_s < 10.0 * tick_s)
      $fatal(1, "filter time constant %s = %g s is under ten ticks of %g s", name, tau_s, tick_s);
  endtask

  task automatic check_params();
    foreach (KEYS[i])
      if (KEYS[i] inside {"carrier_period_s", "csa_tau_s", "csa_droop_tau_s", "gain_tau_s", "inv_tau_s",
                          "switch_r_ohm", "demod_hold_tau_s", "lpf_r1_ohm", "lpf_r2_ohm", "lpf_c1_f",
                          "lpf_c2_f"})
        require_positive(KEYS[i]);
      else if (KEYS[i] inside {"fe_white_v2_hz", "fe_corner_hz", "be_white_v2_hz", "be_corner_hz",
                               "offset_sigma_v"})
        require_not_negative(KEYS[i]);
    require_window("DN", p.dn_open_s, p.dn_close_s);
    require_window("DP", p.dp_open_s, p.dp_close_s);
    require_range("CSA", p.csa_low_v, p.csa_high_v);
    require_range("gain stage", p.gain_low_v, p.gain_high_v);
    require_range("inverter", p.inv_low_v, p.inv_high_v);
    require_range("filter", p.lpf_low_v, p.lpf_high_v);
    require_resolved("(R1 + switch) * C1", (p.lpf_r1_ohm + p.switch_r_ohm) * p.lpf_c1_f);
    require_resolved("R2 * C1", p.lpf_r2_ohm * p.lpf_c1_f);
    require_resolved("R2 * C2", p.lpf_r2_ohm * p.lpf_c2_f);
  endtask

  // stimulus
  task automatic read_stimulus(string path);
    int file;
    int line_number = 0;
    string line, text, where;
    string words[$];
    real time_s, value_ff;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "stimulus file %s: cannot be opened", path);
    while ($fgets(line, file) > 0) begin
      line_number++;
      text = trim(strip_comment(line));
      if (text.len() == 0) continue;
      split_words(text, words);
      where = $sformatf("%s line %0d", path, line_number);
      if (words.size() != 2)
        $fatal(1, "%s: expected 'time_s dcf_ff', found '%s'", where, text);
      time_s = to_real(words[0], where);
      value_ff = to_real(words[1], where);
      if (breakpoint_s.size() > 0 && time_s < breakpoint_s[$])
        $fatal(1, "%s: time %g s runs backwards", where, time_s);
      breakpoint_s.push_back(time_s);
      breakpoint_ff.push_back(value_ff);
    end
    $fclose(file);
    if (breakpoint_s.size() == 0)
      $fatal(1, "stimulus file %s: no breakpoints", path);
  endtask

  // dC at time_s; times only rise, so the segment index only moves on
  function automatic real stimulus_at(real time_s);
    while (segment + 1 < breakpoint_s.size() && breakpoint_s[segment + 1] <= time_s)
      segment++;
    if (time_s <= breakpoint_s[0])
      return breakpoint_ff[0];
    if (segment + 1 >= breakpoint_s.size())
      return breakpoint_ff[segment];
    return breakpoint_ff[segment] + (breakpoint_ff[segment + 1] - breakpoint_ff[segment])
           * (time_s - breakpoint_s[segment]) / (breakpoint_s[segment + 1] - breakpoint_s[segment]);
  endfunction

  task automatic plusarg_int(string name, ref int value, input int low);
    string text;
    if ($value$plusargs({name, "=%s"}, text)) begin
      if (!is_number(text) || $sscanf(text, "%d", value) != 1 || value < low)
        $fatal(1, "+%s=%s: expected a whole number of at least %0d", name, text, low);
    end
  endtask

  initial begin
    string params_path, stimulus_path, text;
    int seed_value, noise_value;
    real stop_s;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "no +params=FILE");
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "no +out=FILE");
    seed_value = 1;
    noise_value = 0;
    plusarg_int("seed", seed_value, 0);
    plusarg_int("noise", noise_value, 0);
    plusarg_int("average", average_periods, 1);
    plusarg_int("ticks", ticks_per_period, 8);
    if (noise_value > 1)
      $fatal(1, "+noise must be 0 or 1");
    if (ticks_per_period % 2 != 0)
      $fatal(1, "+ticks=%0d: a period needs an even number of ticks", ticks_per_period);
    seed = longint'(seed_value);
    noise_on = noise_value == 1;

    read_params(params_path);
    p = params_from(params_path);
    tick_s = p.carrier_period_s / ticks_per_period;
    check_params();
    read_stimulus(stimulus_path);

    stop_s = breakpoint_s[$];
    if ($value$plusargs("stop=%s", text))
      stop_s = to_real(text, "+stop");
    total_ticks = longint'($rtoi(stop_s / tick_s + 0.5));
    if (total_ticks < ticks_per_period * average_periods)
      $fatal(1, "the run of %g s is shorter than one output block", stop_s);

    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "output file %s: cannot be opened", out_path);
    dcf_ff = stimulus_at(tick_s);
  end

  // The clock has a process of its own, which writes nothing else, so that Verilator evaluates
  // the channel once per tick and not on every resumption of a delayed process. The clock falls
  // after a zero delay, which costs Verilator far less than a timed one, so a tick is one time unit.
  initial begin
    #1 load = 1'b1;
    forever begin
      #1 clk = 1'b1;
      #0 clk = 1'b0;
    end
  end

  // averaged OUT, one line per block of periods
  always_ff @(posedge clk) begin
    out_sum_v <= out_sum_v + out_v;
    dcf_sum_ff <= dcf_sum_ff + dcf_ff;
    block_ticks <= block_ticks + 1;
    if (period_end) begin
      if (periods + 1 == average_periods) begin
        $fwrite(out_file, "%.9e %.6f %.9e\n", (tick + 1) * tick_s, (dcf_sum_ff + dcf_ff) / (block_ticks + 1),
                (out_sum_v + out_v) / (block_ticks + 1));
        out_sum_v <= 0.0;
        dcf_sum_ff <= 0.0;
        block_ticks <= 0;
        periods <= 0;
      end else begin
        periods <= periods + 1;
      end
    end
    tick <= tick + 1;
    dcf_ff <= stimulus_at((tick + 2) * tick_s);
    if (tick + 1 == total_ticks) begin
      $fclose(out_file);
      $finish;
    end
  end

endmodule
