`timescale 1ps/1fs
// Clock limiter: its own band of two equal poles, then hysteresis around its offset, so it switches
// on the trailing lobes only and rides through the short dips between two lobes of one sign. The
// threshold code from the RX logic picks the band, hysteresis and offset characterised for it.
module limiter (
  input  logic       ready,
  input  logic [1:0] code,
  output logic       ck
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
  // two thirds of the samples' power, so they are drawn larger to keep the .noise rms at the
  // limiter's pins. The limiter's poles then filter it on a 1 ps grid, as they do the signal.
  localparam real NOISE_STEP_PS = 10.0;
  localparam real NOISE_SCALE = 1.224744871391589;
  localparam int SEEN = 1024;

  real hysteresis_mv, offset_mv, delay_ps, noise_mv, tau_ps;
  real keep = 0.0;
  bit  started = 1'b0;
  real unfiltered [2][2][gelic_channel::RESPONSE_MAX];
  real first_noise = 0.0;
  real seen_noise [SEEN];
  longint seen_index = -1;
  bit high = 1'b0;
  real last_level = 0.0;
  real last_t = 0.0;
  real next_t = 0.0;
  real signal_slope = 0.0;
  real noise_ring [8];
  longint noise_index = -1;
  longint unsigned noise_state = 1;

  initial ck = 1'b0;

  function automatic real pin_noise(real t_ps);
    longint index;
    real fraction;
    index = longint'($floor(t_ps / NOISE_STEP_PS));
    while (noise_index <= index) begin
      noise_index++;
      noise_ring[int'(noise_index) & 7] = NOISE_SCALE * noise_mv * gelic_channel::gaussian(noise_state);
    end
    fraction = t_ps / NOISE_STEP_PS - index;
    return noise_ring[int'(index) & 7] * (1.0 - fraction) + noise_ring[int'(index + 1) & 7] * fraction;
  endfunction

  // noise through both poles, filled on the 1 ps grid up to the instant asked for
  function automatic void fill_noise(longint upto);
    while (seen_index < upto) begin
      real last;
      last = seen_noise[int'(seen_index) & (SEEN - 1)];
      seen_index++;
      first_noise = keep * first_noise + (1.0 - keep) * pin_noise(real'(seen_index));
      seen_noise[int'(seen_index) & (SEEN - 1)] = keep * last + (1.0 - keep) * first_noise;
    end
  endfunction

  function automatic real noise_at(real t_ps);
    longint index;
    real fraction;
    if (!gelic_env::noise_on) return 0.0;
    index = longint'($floor(t_ps));
    fill_noise(index + 1);
    fraction = t_ps - index;
    return seen_noise[int'(index) & (SEEN - 1)] * (1.0 - fraction) + seen_noise[int'(index + 1) & (SEEN - 1)] * fraction;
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
    index = longint'($floor(t_ps));
    fill_noise(index + longint'(STEP_PS) + 1);
    slope = 0.0;
    for (longint k = index; k <= index + longint'(STEP_PS); k++) begin
      real change;
      change = seen_noise[int'(k + 1) & (SEEN - 1)] - seen_noise[int'(k) & (SEEN - 1)];
      if (change < 0.0) change = -change;
      if (change > slope) slope = change;
    end
    return slope;
  endfunction

  // The clock front end's responses are taken through the limiter's poles, on their 1 ps grid, so
  // the input is summed at the limiter's decision as at its pins. A new code filters the kept
  // copy again with its own band.
  function automatic void take_poles();
    for (int shape = 0; shape < 2; shape++)
      for (int value = 0; value < 2; value++) begin
        real first, second;
        first = 0.0;
        second = 0.0;
        for (int n = 0; n < gelic_channel::response_len[gelic_channel::CLOCK_FRONT]; n++) begin
          first = keep * first + (1.0 - keep) * unfiltered[shape][value][n];
          second = keep * second + (1.0 - keep) * first;
          gelic_channel::response[gelic_channel::CLOCK_FRONT][shape][value][n] = second;
        end
      end
  endfunction

  // the characterised set of a stack
  function automatic void use_stack(string stack);
    hysteresis_mv = gelic_params::value({"limiter_hyst_", stack, "_mv"});
    offset_mv = gelic_params::value({"limiter_offset_", stack, "_mv"});
    tau_ps = gelic_params::value({"limiter_tau_", stack, "_ps"});
    if (tau_ps <= 0.0) $fatal(1, "limiter: a %0.2f ps time constant", tau_ps);
    if (hysteresis_mv <= 0.0) $fatal(1, "limiter: %0.2f mV of hysteresis", hysteresis_mv);
    keep = $exp(-1.0 / tau_ps);
    take_poles();
    signal_slope = steepest();
    if (signal_slope <= 0.0) $fatal(1, "limiter: the clock lane's input has no slope");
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
    delay_ps = gelic_params::value("limiter_delay_ps");
    noise_mv = gelic_params::value("clock_noise_mv");
    if (delay_ps <= 0.0) $fatal(1, "limiter: a %0.2f ps delay", delay_ps);
    noise_state = 64'h2545_f491_4f6c_dd1d ^ (longint'(gelic_env::noise_seed) << 8);
    noise_index = longint'($floor($realtime / NOISE_STEP_PS)) - 1;
    seen_index = longint'($floor($realtime)) - 1;
    seen_noise[int'(seen_index) & (SEEN - 1)] = 0.0;
    first_noise = 0.0;
    // the tables and couplings are set at this same edge, so the poles and slope are taken a step later
    #1;
    for (int shape = 0; shape < 2; shape++)
      for (int value = 0; value < 2; value++)
        for (int n = 0; n < gelic_channel::response_len[gelic_channel::CLOCK_FRONT]; n++)
          unfiltered[shape][value][n] = gelic_channel::response[gelic_channel::CLOCK_FRONT][shape][value][n];
    // the RX logic is still in reset here, and its reset code is the long stack's
    use_stack("long");
    started = 1'b1;
    next_t = $realtime;
    last_t = $realtime;
    from_ps = $realtime;
    // A window's first crossing can lie up to a step before its start, so each window is taken
    // a step early and no edge is ever due in the past.
    forever begin
      evaluate(from_ps + WINDOW_PS);
      from_ps += WINDOW_PS;
      #(from_ps - STEP_PS - $realtime);
    end
  end
  // a new code holds from the next evaluation window on
  always @(code)
    if (started) begin
      if (real'(code) == gelic_params::value("limiter_code_long")) use_stack("long");
      else if (real'(code) == gelic_params::value("limiter_code_short")) use_stack("short");
      else $error("limiter: threshold code %0d was not characterised", code);
    end
endmodule
