`timescale 1ps/1fs
// Behavioural lane for the training benches: lane_rx's dwell handshake on ref, with a pulse height that
// falls linearly either side of a peak code (heights in tenths of a trim code)
module lane_stub (
  input  logic        ref_clk,
  input  logic        clock_alive,
  input  logic [6:0]  delay,
  input  logic [3:0]  skew,
  input  logic [5:0]  trim_even,
  input  logic [5:0]  trim_odd,
  input  logic        cal_mute,
  input  logic        dwell_req,
  input  logic        dwell_count,
  output logic        dwell_ack,
  output logic [5:0]  ones_even,
  output logic [5:0]  ones_odd,
  output logic [7:0]  errors_even,
  output logic [7:0]  errors_odd,
  output logic        marker_seen,
  output logic        frame_good,
  input  logic        align_en,
  output logic        aligned
);
  // set by the bench
  integer peak = 64;
  integer second_peak = -1000;
  integer height = 200;
  integer slope = 20;
  integer offset_even = 0;
  integer offset_odd = 0;
  integer skew_peak = 0;
  integer skew_slope = 10;
  integer frame_on = 1;
  integer latency = 24;
  integer ones_high = 32;
  integer ones_low = 0;
  integer dwells = 0;

  function automatic integer lobe(input integer code, input integer centre);
    integer value;
    value = height - slope * (code > centre ? code - centre : centre - code);
    return value < 0 ? 0 : value;
  endfunction

  function automatic integer even_height(input integer code);
    integer a, b;
    a = lobe(code, peak);
    b = lobe(code, second_peak);
    return a > b ? a : b;
  endfunction

  function automatic integer odd_height(input integer code, input integer skew_code);
    integer value;
    value = even_height(code) - skew_slope * (skew_code > skew_peak ? skew_code - skew_peak : skew_peak - skew_code);
    return value < 0 ? 0 : value;
  endfunction

  integer skew_value, even_threshold, odd_threshold, even_top, odd_top;
  logic   request_last = 0;
  integer wait_cycles = -1;

  initial begin
    dwell_ack = 0;
    ones_even = 0;
    ones_odd = 0;
    errors_even = 0;
    errors_odd = 0;
    marker_seen = 0;
    frame_good = 0;
    aligned = 0;
  end

  always @(posedge ref_clk) begin
    request_last <= dwell_req;
    if (dwell_req != request_last && clock_alive) wait_cycles <= latency;
    else if (wait_cycles > 0) wait_cycles <= wait_cycles - 1;
    else if (wait_cycles == 0) begin
      wait_cycles <= -1;
      dwells = dwells + 1;
      skew_value = $signed(skew);
      even_threshold = 10 * $signed(trim_even) - offset_even;
      odd_threshold = 10 * $signed(trim_odd) - offset_odd;
      if (dwell_count) begin
        ones_even <= cal_mute ? (10 * $signed(trim_even) < offset_even ? ones_high : ones_low) : 16;
        ones_odd  <= cal_mute ? (10 * $signed(trim_odd) < offset_odd ? ones_high : ones_low) : 16;
      end else begin
        even_top = frame_on ? even_height(delay) : 0;
        odd_top = frame_on ? odd_height(delay, skew_value) : 0;
        errors_even <= (even_threshold < even_top && -even_threshold < even_top) ? 0 : 9;
        errors_odd  <= (odd_threshold < odd_top && -odd_threshold < odd_top) ? 0 : 9;
        marker_seen <= frame_on && even_threshold < even_top && odd_threshold < odd_top;
        frame_good  <= frame_on && even_threshold < even_top && -even_threshold < even_top &&
                       odd_threshold < odd_top && -odd_threshold < odd_top;
      end
      if (clock_alive) dwell_ack <= !dwell_ack;
    end
  end

  // slip until aligned, when the frame is there
  integer align_cycles = 0;
  always @(posedge ref_clk) begin
    if (!align_en || !clock_alive || !frame_on) align_cycles <= 0;
    else if (align_cycles < 1000) align_cycles <= align_cycles + 1;
    aligned <= align_cycles > 40 && frame_on && clock_alive;
  end
endmodule
