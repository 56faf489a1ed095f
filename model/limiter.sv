`timescale 1ps/1fs
// Clock limiter: hysteresis around its offset, so it switches on the trailing lobes only
module limiter (
  input  logic ready,
  output logic ck
);
  // The window and its last step must not run past the bits the serialiser has already
  // placed on the coils.
  localparam real WINDOW_PS = 200.0;
  // The step is as long as the input cannot reach the threshold in it: the distance over the
  // steepest slope of the signal and of the interpolated noise ahead, at most STEP_PS.
  localparam real STEP_PS = 8.0;
  localparam real FINE_PS = 1.0;
  // The front end's noise bandwidth is about 30 GHz, so samples 10 ps apart are
  // nearly independent and the noise is interpolated between them. Interpolation leaves
  // two thirds of the samples' power, so they are drawn larger to keep the .noise rms.
  localparam real NOISE_STEP_PS = 10.0;
  localparam real NOISE_SCALE = 1.224744871391589;

  real hysteresis_mv, offset_mv, delay_ps, noise_mv;
  bit high = 1'b0;
  real last_level = 0.0;
  real last_t = 0.0;
  real next_t = 0.0;
  real signal_slope = 0.0;
  real noise_ring [8];
  longint noise_index = -1;
  longint unsigned noise_state = 1;

  initial ck = 1'b0;

  function automatic real noise_at(real t_ps);
    longint index;
    real fraction;
    if (!gelic_env::noise_on) return 0.0;
    index = longint'($floor(t_ps / NOISE_STEP_PS));
    while (noise_index <= index) begin
      noise_index++;
      noise_ring[int'(noise_index) & 7] = NOISE_SCALE * noise_mv * gelic_channel::gaussian(noise_state);
    end
    fraction = t_ps / NOISE_STEP_PS - index;
    return noise_ring[int'(index) & 7] * (1.0 - fraction) + noise_ring[int'(index + 1) & 7] * fraction;
  endfunction

  function automatic real level_at(real t_ps);
    bit cursor;
    return u_preamp.output_mv(t_ps, cursor) + noise_at(t_ps);
  endfunction

  // steepest input slope from every bit of the clock coil and its two neighbours, mV/ps
  function automatic real steepest();
    real slope, coupling;
    slope = 0.0;
    for (int n = 0; n + 1 < gelic_channel::response_len[gelic_channel::CLOCK_FRONT]; n++)
      for (int shape = 0; shape < 2; shape++)
        for (int value = 0; value < 2; value++) begin
          real change;
          change = gelic_channel::response[gelic_channel::CLOCK_FRONT][shape][value][n + 1]
                 - gelic_channel::response[gelic_channel::CLOCK_FRONT][shape][value][n];
          if (change < 0.0) change = -change;
          if (change > slope) slope = change;
        end
    coupling = 0.0;
    for (int coil = 0; coil < gelic_channel::COILS; coil++)
      coupling += (gelic_channel::mutual_ph[gelic_channel::CLOCK][coil] < 0.0)
                ? -gelic_channel::mutual_ph[gelic_channel::CLOCK][coil] : gelic_channel::mutual_ph[gelic_channel::CLOCK][coil];
    return slope * coupling;
  endfunction

  function automatic real noise_slope(real t_ps);
    longint index;
    real slope;
    if (!gelic_env::noise_on) return 0.0;
    void'(noise_at(t_ps + 2.0 * NOISE_STEP_PS));
    index = longint'($floor(t_ps / NOISE_STEP_PS));
    slope = 0.0;
    for (longint k = index; k <= index + 1; k++) begin
      real change;
      change = noise_ring[int'(k + 1) & 7] - noise_ring[int'(k) & 7];
      if (change < 0.0) change = -change;
      if (change > slope) slope = change;
    end
    return slope / NOISE_STEP_PS;
  endfunction

  // Crossings of the upper and lower thresholds until the window's end, each edge after
  // delay_ps. A crossing is found again to 1 ps by halving the last step.
  task automatic evaluate(real to_ps);
    while (next_t < to_ps) begin
      real t, level, threshold, step;
      t = next_t;
      level = level_at(t);
      threshold = high ? offset_mv - hysteresis_mv : offset_mv + hysteresis_mv;
      if (high ? level < threshold : level > threshold) begin
        real early, late, early_level, late_level, crossing;
        early = last_t;
        early_level = last_level;
        late = t;
        late_level = level;
        while (late - early > FINE_PS) begin
          real middle, middle_level;
          middle = 0.5 * (early + late);
          middle_level = level_at(middle);
          if (high ? middle_level < threshold : middle_level > threshold) begin
            late = middle;
            late_level = middle_level;
          end else begin
            early = middle;
            early_level = middle_level;
          end
        end
        crossing = early + (late - early) * (threshold - early_level) / (late_level - early_level);
        high = !high;
        threshold = high ? offset_mv - hysteresis_mv : offset_mv + hysteresis_mv;
        if (!gelic_env::clock_stop) begin
          real w;
          w = crossing + delay_ps - $realtime;
          if (high) fork begin automatic real d = w; #(d) ck = 1'b1; end join_none
          else fork begin automatic real d = w; #(d) ck = 1'b0; end join_none
        end
      end
      last_level = level;
      last_t = t;
      step = (level > threshold ? level - threshold : threshold - level) / (signal_slope + noise_slope(t) + 1.0e-9);
      next_t = t + (step < FINE_PS ? FINE_PS : step > STEP_PS ? STEP_PS : step);
    end
  endtask

  always @(posedge ready) begin
    real from_ps;
    hysteresis_mv = gelic_params::value("limiter_hyst_mv");
    offset_mv = gelic_params::value("limiter_offset_mv");
    delay_ps = gelic_params::value("limiter_delay_ps");
    noise_mv = gelic_params::value("clock_noise_mv");
    if (delay_ps < STEP_PS) $fatal(1, "limiter: a %0.2f ps delay is shorter than the step", delay_ps);
    noise_state = 64'h2545_f491_4f6c_dd1d ^ (longint'(gelic_env::noise_seed) << 8);
    noise_index = longint'($floor($realtime / NOISE_STEP_PS)) - 1;
    // the tables and couplings are set at this same edge, so the slope is taken a step later
    #1;
    signal_slope = steepest();
    if (signal_slope <= 0.0) $fatal(1, "limiter: the clock lane's input has no slope");
    next_t = $realtime;
    last_t = $realtime;
    from_ps = $realtime;
    forever begin
      evaluate(from_ps + WINDOW_PS);
      from_ps += WINDOW_PS;
      #(from_ps - $realtime);
    end
  end
endmodule
