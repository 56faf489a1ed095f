`timescale 1ps/1fs
// StrongARM slicer: front-end output at the aperture against the trimmed threshold
module slicer #(
  parameter int LANE = 0,
  parameter bit ODD = 1'b0
) (
  input  logic       ready,
  input  logic       ck,
  input  logic [5:0] trim,
  input  logic       cal,
  output logic       q
);
  localparam int SCAN = gelic_channel::SCAN;

  real aperture_ps = 0.0;
  real noise_mv = 0.0;
  real trim_table [63];
  longint unsigned noise_state = 1;

  initial q = 1'b0;

  function automatic int trim_code();
    return trim[5] ? -int'(trim[4:0]) : int'(trim[4:0]);
  endfunction

  function automatic real threshold_mv();
    return trim_table[trim_code() + 31] + gelic_env::slicer_offset_mv[LANE][ODD];
  endfunction

  function automatic real input_mv(real t_ps, output bit cursor);
    return u_ac.output_mv(u_preamp.output_mv(t_ps, cursor), cal);
  endfunction

  // The lobe's time is its rising zero crossing, as the lane bench takes it on the transistors'
  // waveform: the data-signed input is followed back from the instant in LOBE_STEP_PS steps to its
  // first sample at or below zero, and the crossing lies on the straight line from there.
  localparam real LOBE_STEP_PS = 0.5;
  localparam real LOBE_REACH_PS = 50.0;

  function automatic void note_lobe(real now, bit cursor, real level);
    real at, here, back;
    bit other;
    if (level <= 0.0) begin
      gelic_channel::note_timing(LANE, int'(ODD), 1'b0, 0.0);
      return;
    end
    at = now;
    here = level;
    back = level;
    while (back > 0.0 && now - at < LOBE_REACH_PS) begin
      here = back;
      at -= LOBE_STEP_PS;
      back = input_mv(at, other);
      if (!cursor) back = -back;
    end
    if (back > 0.0) begin
      gelic_channel::note_timing(LANE, int'(ODD), 1'b0, 0.0);
      return;
    end
    gelic_channel::note_timing(LANE, int'(ODD), 1'b1, now - (at + LOBE_STEP_PS * (0.0 - back) / (here - back)));
  endfunction

  // Step -1 is the decision itself; the others are the phase scan, with the instant moved.
  function automatic void decide(real now);
    real threshold;
    bit cursor;
    threshold = threshold_mv();
    cursor = 1'b0;
    for (int step = -1; step < (gelic_env::scan_on ? SCAN : 0); step++) begin
      real level;
      bit here;
      level = input_mv(step < 0 ? now : now + (step - SCAN / 2) * gelic_channel::SCAN_STEP_PS, here);
      if (step < 0) begin
        real noise;
        bit value;
        cursor = here;
        noise = gelic_env::noise_on ? noise_mv * gelic_channel::gaussian(noise_state) : 0.0;
        value = (level + noise > threshold);
        if (gelic_env::flip_bit[LANE]) begin
          value = !value;
          gelic_env::flip_bit[LANE] = 1'b0;
        end
        q = value;
        // margin over the bench's window, data-signed by the main cursor, without noise, and 1 ps
        // either side of the instant
        if (gelic_env::margin_on) begin
          bit other;
          real early, late;
          early = input_mv(now - 1.0, other);
          late = input_mv(now + 1.0, other);
          gelic_channel::note_margin(LANE, int'(ODD), cursor ? level : -level, cursor ? early : -early,
                                     cursor ? late : -late);
        end
        if (gelic_env::timing_on) note_lobe(now, cursor, cursor ? level : -level);
      end else gelic_channel::note_scan(LANE, int'(ODD), step, cursor ? level - threshold : threshold - level);
    end
  endfunction

  always @(posedge ready) begin
    aperture_ps = gelic_params::value(ODD ? "aperture_odd_ps" : "aperture_even_ps");
    noise_mv = gelic_params::value("noise_mv");
    for (int i = 0; i < 63; i++) trim_table[i] = gelic_params::at("trim_mv", i);
    noise_state = 64'h9e37_79b9_7f4a_7c15 ^ (longint'(gelic_env::noise_seed) << 8) ^ longint'(2 * LANE + ODD + 1);
  end

  // The input at the aperture depends only on bits already on the coils, so the decision is
  // taken at the clock edge; the demux reads it a half period later.
  always @(posedge ck) decide($realtime + aperture_ps);
endmodule
