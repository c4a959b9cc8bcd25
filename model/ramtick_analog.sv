// Ramtick analog real-number model

`timescale 1ps/1fs

module ramtick_analog #(
  parameter real SolveStep = 5.0,
  parameter real DoneDelay = 400.0,
  parameter real RuntFraction = 0.25,
  parameter real RuntWidth = 10.0
) (
  input  logic        clk,
  input  logic        ring_rst,
  input  real         vinp,
  input  real         vinn,
  output logic [15:0] tap,
  output logic        sign,
  output logic        done
);

  localparam int MaxPoints = 64;

  // Parameters of the corner
  real table_vin     [MaxPoints];
  real table_delay_p [MaxPoints];
  real table_delay_n [MaxPoints];
  int  points = 0;
  real stage_ps;
  real rho_outp_first;
  real rho_outn_first;
  real noise_p_mv;
  real noise_n_mv;
  real cross_held_v;
  real cross_p_ps_per_mv;
  real cross_n_ps_per_mv;
  int  zero_phases = 4;
  int  seed = 1;
  bit  loaded = 0;

  // Results of the last conversion, for benches
  real fire_p;
  real fire_n;
  real time_difference_ps;
  bit  fired_p;
  bit  fired_n;
  int  ring_steps;
  int  conversions = 0;

  task automatic load(input string path);
    int    file;
    string line;
    logic [255:0] key;
    real   value;
    real   vin;
    real   delay_p;
    real   delay_n;
    int    found;
    bit    have_stage = 0;
    bit    have_rho_p = 0;
    bit    have_rho_n = 0;
    bit    have_noise_p = 0;
    bit    have_noise_n = 0;
    int    crosses = 0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);

    while ($fgets(line, file)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      found = $sscanf(line, "%s %f", key, value);
      if (found != 2) begin
        if ($sscanf(line, "%s", key) == 1 && (key == "corner")) continue;
        $fatal(1, "model: cannot read '%s' in %s", line, path);
      end
      case (key)
        "corner", "vdd_v", "temp_c": ;
        "stage_ps":       begin stage_ps = value;       have_stage = 1;   end
        "rho_outp_first": begin rho_outp_first = value; have_rho_p = 1;   end
        "rho_outn_first": begin rho_outn_first = value; have_rho_n = 1;   end
        "noise_p_mv":     begin noise_p_mv = value;     have_noise_p = 1; end
        "noise_n_mv":     begin noise_n_mv = value;     have_noise_n = 1; end
        "cross_held_v":      begin cross_held_v = value;      crosses++; end
        "cross_p_ps_per_mv": begin cross_p_ps_per_mv = value; crosses++; end
        "cross_n_ps_per_mv": begin cross_n_ps_per_mv = value; crosses++; end
        "points": begin
          points = int'(value);
          if (points < 2 || points > MaxPoints)
            $fatal(1, "model: %0d table points in %s, expected 2 to %0d", points, path, MaxPoints);
          for (int k = 0; k < points; k++) begin
            if (!$fgets(line, file)) $fatal(1, "model: table ends after %0d of %0d points", k, points);
            if ($sscanf(line, "%f %f %f", vin, delay_p, delay_n) != 3)
              $fatal(1, "model: cannot read table line '%s'", line);
            if (k > 0 && vin <= table_vin[k - 1])
              $fatal(1, "model: table inputs must rise, %f after %f", vin, table_vin[k - 1]);
            table_vin[k]     = vin;
            table_delay_p[k] = delay_p;
            table_delay_n[k] = delay_n;
          end
        end
        default: $fatal(1, "model: unknown parameter %0s in %s", key, path);
      endcase
    end
    $fclose(file);

    if (!(have_stage && have_rho_p && have_rho_n && have_noise_p && have_noise_n && crosses == 3 &&
          points > 0))
      $fatal(1, "model: %s lacks a parameter", path);
    if (!(stage_ps > 0.0)) $fatal(1, "model: stage_ps must be positive");
    loaded = 1;
  endtask

  // Interpolate a core's crossing delay, straight beyond the table's ends
  // Each core's table was taken with the other input held, and a core slows
  // as the other core's input rises through the shared bias, so that input
  // adds a linear term about the held value.
  function automatic real crossing_delay(input bit core_p, input real vin, input real other);
    int  k;
    real d0;
    real d1;
    k = 1;
    while (k < points - 1 && vin > table_vin[k]) k++;
    d0 = core_p ? table_delay_p[k - 1] : table_delay_n[k - 1];
    d1 = core_p ? table_delay_p[k]     : table_delay_n[k];
    return d0 + (d1 - d0) * (vin - table_vin[k - 1]) / (table_vin[k] - table_vin[k - 1])
         + (core_p ? cross_p_ps_per_mv : cross_n_ps_per_mv) * (other - cross_held_v) * 1.0e3;
  endfunction

  function automatic real gaussian_mv(input real sigma_mv);
    return sigma_mv * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
  endfunction

  // Build the tap pattern after a number of ring steps
  function automatic logic [15:0] ring_pattern(input int steps);
    int n;
    logic [7:0] low;
    n = steps % 16;
    for (int k = 0; k < 8; k++)
      low[k] = (n <= 8) ? (k < n) : !(k < n - 8);
    return {~low, low};
  endfunction

  // Solve both ramps against the moving inputs
  // Each core fires when the time since the edge reaches its delay at the
  // present input, the same as its ramp crossing the input. The crossing is
  // found between two solver steps and placed one step late on both cores, so
  // the difference is exact and only the absolute time carries the step.
  real edge_time;
  real fall_time;
  real offset_p;
  real offset_n;
  real earliest;
  real previous_p;
  real previous_n;
  real margin_p;
  real margin_n;
  real now;

  initial begin
    tap  = ring_pattern(0);
    sign = 1'b0;
    done = 1'b0;
  end

  always @(posedge clk) begin
    if (!loaded) $fatal(1, "model: parameters not loaded before the first clock edge");
    edge_time = $realtime;
    fired_p   = 0;
    fired_n   = 0;
    offset_p  = gaussian_mv(noise_p_mv) * 1.0e-3;
    offset_n  = gaussian_mv(noise_n_mv) * 1.0e-3;

    earliest = table_delay_p[0];
    for (int k = 0; k < points; k++) begin
      if (table_delay_p[k] < earliest) earliest = table_delay_p[k];
      if (table_delay_n[k] < earliest) earliest = table_delay_n[k];
    end
    #(earliest * 0.5);

    previous_p = ($realtime - edge_time) - crossing_delay(1, vinp + offset_p, vinn);
    previous_n = ($realtime - edge_time) - crossing_delay(0, vinn + offset_n, vinp);
    while (clk && !(fired_p && fired_n)) begin
      #(SolveStep);
      now = $realtime - edge_time;
      if (!fired_p) begin
        margin_p = now - crossing_delay(1, vinp + offset_p, vinn);
        if (margin_p >= 0.0) begin
          fired_p = 1;
          fire_p  = $realtime - SolveStep * margin_p / (margin_p - previous_p);
        end
        previous_p = margin_p;
      end
      if (!fired_n) begin
        margin_n = now - crossing_delay(0, vinn + offset_n, vinp);
        if (margin_n >= 0.0) begin
          fired_n = 1;
          fire_n  = $realtime - SolveStep * margin_n / (margin_n - previous_n);
        end
        previous_n = margin_n;
      end
    end
    conversions++;
  end

  real window_open;
  real window_close;
  real step_time;

  // Pulse the stage caught mid-swing at the freeze
  // The next stage had already begun to switch when the window closed, so its
  // tap makes a runt that can clock a lap counter and then settles back.
  task automatic runt(input int steps);
    if (window_close + SolveStep > $realtime) #(window_close + SolveStep - $realtime);
    tap = ring_pattern(steps);
    #(RuntWidth);
    if (!ring_rst) tap = ring_pattern(steps - 1);
  endtask

  // Run the gated ring from the first core edge to T0 after the second
  // T0 is the whole phases that the logic removes plus the residual rho of
  // the order in which the cores fired, so the window holds
  // |t_p - t_n| / stage + K + rho steps. Every ring event is placed one solver
  // step late, as the core edges are.
  always @(posedge clk) begin
    ring_steps = 0;
    time_difference_ps = 0.0;
    wait (!fired_p && !fired_n);
    wait (fired_p || fired_n || !clk);
    if (clk) begin
      window_open = fired_p && fired_n ? (fire_p < fire_n ? fire_p : fire_n)
                                       : (fired_p ? fire_p : fire_n);
      if (!ring_rst) sign = fired_p && (!fired_n || fire_p < fire_n);
      window_close = -1.0;
      for (int k = 1; ; k++) begin
        step_time = window_open + k * stage_ps;
        if (window_close < 0.0 && fired_p && fired_n) begin
          time_difference_ps = fire_p - fire_n;
          window_close = (fire_p > fire_n ? fire_p : fire_n) + stage_ps *
            (real'(zero_phases) + (fire_p < fire_n ? rho_outp_first : rho_outn_first));
        end
        if (window_close >= 0.0 && step_time > window_close) begin
          if (step_time - window_close < RuntFraction * stage_ps && clk && !ring_rst)
            runt(k);
          break;
        end
        if (step_time + SolveStep > $realtime) #(step_time + SolveStep - $realtime);
        if (!clk) break;
        if (!ring_rst) begin
          ring_steps = k;
          tap = ring_pattern(k);
        end
      end
      if (window_close >= 0.0) begin
        if (window_close + DoneDelay + SolveStep > $realtime)
          #(window_close + DoneDelay + SolveStep - $realtime);
        if (!ring_rst) done = 1'b1;
      end
    end
  end

  // Hold the start pattern while ring_rst is high
  always @(posedge ring_rst or posedge clk)
    if (ring_rst) begin
      tap  = ring_pattern(0);
      sign = 1'b0;
      done = 1'b0;
    end

endmodule
