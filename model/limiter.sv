`timescale 1ps/1fs
// Clock limiter: hysteresis around its offset, so it switches on the trailing lobes only
module limiter (
  input  logic ready,
  output logic ck
);
  // The window must not run past the bits the serialiser has already placed on the coil.
  localparam real WINDOW_PS = 200.0;
  // A lobe stays above the hysteresis for 20 ps or more, so an 8 ps step cannot pass over it.
  // Noise excursions shorter than the step are not seen, which the limiter's own bandwidth
  // would mostly filter as well.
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

  // Crossings of the upper and lower thresholds over [from, to), each edge after delay_ps. The
  // input is stepped coarsely and a crossing is found again to 1 ps by halving the step.
  task automatic evaluate(real from_ps, real to_ps);
    for (real t = from_ps; t < to_ps; t += STEP_PS) begin
      real level, threshold;
      level = level_at(t);
      threshold = high ? offset_mv - hysteresis_mv : offset_mv + hysteresis_mv;
      if (high ? level < threshold : level > threshold) begin
        real early, late, early_level, late_level, crossing;
        early = t - STEP_PS;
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
        if (!gelic_env::clock_stop) begin
          real w;
          w = crossing + delay_ps - $realtime;
          if (high) fork begin automatic real d = w; #(d) ck = 1'b1; end join_none
          else fork begin automatic real d = w; #(d) ck = 1'b0; end join_none
        end
      end
      last_level = level;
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
    from_ps = $realtime;
    forever begin
      evaluate(from_ps, from_ps + WINDOW_PS);
      from_ps += WINDOW_PS;
      #(from_ps - $realtime);
    end
  end
endmodule
