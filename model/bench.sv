// Testbench of the TOUBRA model that reads a run file and writes period means and a waveform.
module bench;

  localparam real PI = 3.14159265358979323846;

  // RUN FILE
  real   setting[string];
  real   emf_levels[$];
  int    emf_periods[$];

  string run_path;
  string table_path;
  string wave_path;

  // MODEL PORTS
  int    step = 0;
  real   h;
  logic  ph1 = 1'b0;
  logic  ph2 = 1'b0;
  real   emf = 0.0;
  real   ripple = 0.0;
  real   ripple_quadrature = 0.0;
  real   a0, pole_hz, vos_v, cin_f, cfb_f, cp_f, charge_offset_v;
  real   ripple_x_gain, ripple_x_phase_deg, ripple_out_gain, ripple_out_phase_deg;
  real   pseudo_ohm;
  int    from_op;
  real   vout, vout_mean;

  toubra amplifier (.*);

  // STIMULUS AND CLOCK
  real   fchop_hz, duty, gap_s, dt_s;
  real   ripple_v, ripple_hz, ripple_phase_deg;
  int    ripple_start, ripple_stop;
  int    wave_first, wave_count, wave_points;

  function automatic void split(input string line, ref string words[$]);
    string word = "";
    words.delete();
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] inside {" ", "\t", "\n", "\r"}) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[i])};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  function automatic real number(input string word, input string line);
    real value;
    for (int i = 0; i < word.len(); i++)
      if (!(word[i] inside {["0":"9"], "+", "-", ".", "e", "E"}))
        $fatal(1, "%s: unparsed line %s", run_path, line);
    if ($sscanf(word, "%f", value) != 1) $fatal(1, "%s: unparsed line %s", run_path, line);
    return value;
  endfunction

  task automatic read_run();
    int    file;
    real   periods;
    string line;
    string words[$];

    file = $fopen(run_path, "r");
    if (file == 0) $fatal(1, "%s: cannot open the run file", run_path);
    while ($fgets(line, file) > 0) begin
      split(line, words);
      if (words.size() == 0) continue;
      if (words[0] == "emf") begin
        if (words.size() != 3) $fatal(1, "%s: unparsed line %s", run_path, line);
        periods = number(words[2], line);
        if (periods < 1.0 || periods != $floor(periods)) $fatal(1, "%s: unparsed line %s", run_path, line);
        emf_levels.push_back(number(words[1], line));
        emf_periods.push_back($rtoi(periods));
      end else begin
        if (words.size() != 2) $fatal(1, "%s: unparsed line %s", run_path, line);
        if (setting.exists(words[0]) != 0) $fatal(1, "%s: %s given twice", run_path, words[0]);
        setting[words[0]] = number(words[1], line);
      end
    end
    $fclose(file);
    if (emf_levels.size() == 0) $fatal(1, "%s: no emf line", run_path);
  endtask

  function automatic real take(input string name);
    real value;
    if (setting.exists(name) == 0) $fatal(1, "%s: missing %s", run_path, name);
    value = setting[name];
    setting.delete(name);
    return value;
  endfunction

  task automatic take_all();
    string name;
    a0 = take("a0");
    pole_hz = take("pole_hz");
    vos_v = take("vos_v");
    cin_f = take("cin_f");
    cfb_f = take("cfb_f");
    cp_f = take("cp_f");
    fchop_hz = take("fchop_hz");
    duty = take("duty");
    gap_s = take("gap_s");
    charge_offset_v = take("charge_offset_v");
    ripple_x_gain = take("ripple_x_gain");
    ripple_x_phase_deg = take("ripple_x_phase_deg");
    ripple_out_gain = take("ripple_out_gain");
    ripple_out_phase_deg = take("ripple_out_phase_deg");
    pseudo_ohm = take("pseudo_ohm");
    from_op = int'(take("from_op"));
    dt_s = take("dt_s");
    ripple_v = take("ripple_v");
    ripple_hz = take("ripple_hz");
    ripple_phase_deg = take("ripple_phase_deg");
    ripple_start = int'(take("ripple_start"));
    ripple_stop = int'(take("ripple_stop"));
    wave_first = int'(take("wave_first"));
    wave_count = int'(take("wave_count"));
    wave_points = int'(take("wave_points"));
    if (setting.first(name) != 0) $fatal(1, "%s: unknown name %s", run_path, name);
  endtask

  // RUN
  initial begin
    int  table_file, wave_file;
    int  level, left, wave_every, steps;
    real period, local_time, start, now, phase;
    real vout_area, emf_area;
    real boundary[4];
    logic [1:0] phases[4];

    if (!$value$plusargs("run=%s", run_path)) $fatal(1, "no +run=FILE");
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table=FILE");
    read_run();
    take_all();
    if (dt_s <= 0.0 || fchop_hz <= 0.0 || duty <= 0.0 || duty >= 1.0 || gap_s < 0.0)
      $fatal(1, "%s: bad clock or step", run_path);

    // Each period starts with phase 2, as in the transistor benches.
    period = 1.0 / fchop_hz;
    boundary[0] = (1.0 - duty) * period - gap_s;
    boundary[1] = (1.0 - duty) * period;
    boundary[2] = period - gap_s;
    boundary[3] = period;
    phases = '{2'b01, 2'b00, 2'b10, 2'b00};   // {ph1, ph2}
    if (boundary[0] <= 0.0 || boundary[2] <= boundary[1]) $fatal(1, "%s: the gap leaves no phase", run_path);

    table_file = $fopen(table_path, "w");
    if (table_file == 0) $fatal(1, "%s: cannot write", table_path);
    $fwrite(table_file, "period start vout emf\n");
    wave_file = 0;
    if (wave_count > 0) begin
      if (wave_points < 1) $fatal(1, "%s: wave_points must be positive", run_path);
      if (!$value$plusargs("wave=%s", wave_path)) $fatal(1, "no +wave=FILE");
      wave_file = $fopen(wave_path, "w");
      if (wave_file == 0) $fatal(1, "%s: cannot write", wave_path);
      $fwrite(wave_file, "time vout\n");
      wave_every = $rtoi(wave_count * period / dt_s / wave_points);
      if (wave_every < 1) wave_every = 1;
    end

    level = 0;
    left = emf_periods[0];
    for (int k = 0; level < emf_levels.size(); k++) begin
      start = k * period;
      emf = emf_levels[level];
      vout_area = 0.0;
      emf_area = 0.0;
      local_time = 0.0;
      steps = 0;
      if (wave_file != 0 && k == wave_first) $fwrite(wave_file, "%.12e %.12e\n", start, vout);

      for (int segment = 0; segment < 4; segment++) begin
        {ph1, ph2} = phases[segment];
        while (boundary[segment] - local_time > 1e-6 * dt_s) begin
          h = (boundary[segment] - local_time < dt_s) ? boundary[segment] - local_time : dt_s;

          // The ripple is sampled at the middle of the step to avoid a half-step delay. Its phase counts from the
          // start of period 0, as in benches/ripple.sp.
          if (k >= ripple_start && k < ripple_stop) begin
            now = start + local_time + 0.5 * h;
            phase = 2.0 * PI * ripple_hz * now + ripple_phase_deg * PI / 180.0;
            ripple = ripple_v * $sin(phase);
            ripple_quadrature = ripple_v * $cos(phase);
          end else begin
            ripple = 0.0;
            ripple_quadrature = 0.0;
          end

          step++;
          #1;

          vout_area += vout_mean * h;
          emf_area += emf * h;
          local_time += h;
          steps++;
          if (wave_file != 0 && k >= wave_first && k < wave_first + wave_count && steps % wave_every == 0)
            $fwrite(wave_file, "%.12e %.12e\n", start + local_time, vout);
        end
        local_time = boundary[segment];
      end

      $fwrite(table_file, "%0d %.12e %.12e %.12e\n", k, start, vout_area / period, emf_area / period);
      left--;
      if (left == 0) begin
        level++;
        if (level < emf_levels.size()) left = emf_periods[level];
      end
    end

    $fclose(table_file);
    if (wave_file != 0) $fclose(wave_file);
    $finish;
  end

endmodule
