`timescale 1ps/1fs
// RX die logic: registers, the eight lanes' receive logic, deskew, delay-line enables and training.
// Training and tracking write the lane codes through the registers' hardware ports, so software reads
// what the analog blocks see; trims leave as sign-magnitude for the slicers.
module gelic_rx #(parameter int LANES = 8) (
  input  logic                      ref_clk,
  input  logic                      rst_n,
  input  logic                      reg_write,
  input  logic [7:0]                reg_addr,
  input  logic [15:0]               reg_wdata,
  output logic [15:0]               reg_rdata,
  input  logic                      word_clk,
  input  logic [LANES-1:0]          lane_clk,
  input  logic [LANES-1:0][7:0]     slicer_bits,
  input  logic                      ring_clk,
  output logic [LANES-1:0][127:1]   delay_enable_b,
  output logic [LANES-1:0][3:0]     skew_bits,
  output logic [LANES-1:0][5:0]     trim_even_bits,
  output logic [LANES-1:0][5:0]     trim_odd_bits,
  output logic                      cal_mute,
  output logic [LANES-1:0][15:0]    rx_word,
  output logic                      rx_valid
);
  // control and status
  logic                  train_start, distance_mode, track_enable, margin_check;
  logic                  train_done, training, clock_timeout, lanes_valid, margin_check_done;
  logic [LANES-1:0]      lane_timeout, height_clipped, track_clipped;
  logic [2*LANES-1:0]    cal_fail;
  logic [8:0]            track_k;
  logic [3:0]            seq_state;
  logic [15:0]           ring_count;

  // lane registers and their hardware writes
  logic [LANES-1:0][6:0] delay_code, hw_delay;
  logic [LANES-1:0][3:0] skew_code, hw_skew;
  logic [LANES-1:0][5:0] trim_even, trim_odd, hw_trim_even, hw_trim_odd, height;
  logic [LANES-1:0]      hw_we_delay, hw_we_skew, hw_we_trim, hw_we_height, delay_written;
  logic [LANES-1:0][5:0] height_code;
  logic [LANES-1:0][8:0] errors_add;

  rx_regs #(.LANES(LANES)) registers (
    .clk (ref_clk), .rst_n,
    .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .train_start, .distance_mode, .track_enable, .margin_check,
    .train_done, .training, .clock_timeout, .lanes_valid, .margin_check_done,
    .lane_timeout, .height_clipped, .track_clipped, .cal_fail, .track_k, .seq_state, .ring_count,
    .delay_code, .hw_we_delay, .hw_delay, .delay_written,
    .skew_code, .hw_we_skew, .hw_skew,
    .trim_even, .hw_we_trim_even (hw_we_trim), .hw_trim_even,
    .trim_odd, .hw_we_trim_odd (hw_we_trim), .hw_trim_odd,
    .height, .errors_add
  );

  // HEIGHT is read-only, so its register lives here
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) height <= '0;
    else
      for (int lane = 0; lane < LANES; lane++)
        if (hw_we_height[lane]) height[lane] <= height_code[lane];

  // two's complement to the slicers' sign-magnitude; training never writes -32, and software's -32 gives -31
  function automatic logic [5:0] sign_magnitude(input logic [5:0] code);
    if (!code[5])              return code;
    else if (code == 6'b100000) return 6'b111111;
    else                       return {1'b1, 5'(-code)};
  endfunction

  // lanes
  logic [LANES-1:0]       dwell_req, dwell_count, dwell_ack, marker_seen, frame_good, align_en, aligned;
  logic [LANES-1:0][5:0]  ones_even, ones_odd;
  logic [LANES-1:0][7:0]  errors_even, errors_odd;
  logic [LANES-1:0][15:0] word;
  logic [LANES-1:0]       word_marker;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    lane_rx receive (
      .lane_clk    (lane_clk[lane]),
      .slicer_bits (slicer_bits[lane]),
      .word_clk,
      .ref_clk,
      .rst_n,
      .reciprocal  (1'(lane % 2)),
      .dwell_req   (dwell_req[lane]),
      .dwell_count (dwell_count[lane]),
      .dwell_ack   (dwell_ack[lane]),
      .ones_even   (ones_even[lane]),
      .ones_odd    (ones_odd[lane]),
      .errors_even (errors_even[lane]),
      .errors_odd  (errors_odd[lane]),
      .marker_seen (marker_seen[lane]),
      .frame_good  (frame_good[lane]),
      .align_en    (align_en[lane]),
      .aligned     (aligned[lane]),
      .word        (word[lane]),
      .word_marker (word_marker[lane])
    );

    // The decode ripples while a code carries (63 to 64), so its enables are registered to keep
    // glitches off the delay line when tracking moves the code under live data. They are active
    // low because each register output drives the source and drain of its unit load directly.
    logic [127:1] enable_b_next;
    thermo_decode decode (.code(delay_code[lane]), .enable_b(enable_b_next));

    always_ff @(posedge ref_clk or negedge rst_n)
      if (!rst_n) delay_enable_b[lane] <= ~127'((128'(1) << gelic_regmap_pkg::RX_DELAY_DELAY_CODE_RESET) - 1);
      else        delay_enable_b[lane] <= enable_b_next;

    assign skew_bits[lane]      = skew_code[lane];
    assign trim_even_bits[lane] = sign_magnitude(trim_even[lane]);
    assign trim_odd_bits[lane]  = sign_magnitude(trim_odd[lane]);
  end

  // deskew
  logic                  deskew_enable, deskewed;
  logic [LANES-1:0]      deskew_mask;

  lane_deskew #(.LANES(LANES)) deskew (
    .word_clk, .ref_clk, .rst_n,
    .enable    (deskew_enable),
    .lane_mask (deskew_mask),
    .word,
    .word_marker,
    .rx_word,
    .deskewed
  );

  // training

  train_sequencer #(.LANES(LANES)) sequencer (
    .ref_clk, .rst_n, .word_clk, .ring_clk,
    .train_start, .margin_check, .distance_mode, .track_enable, .track_k,
    .delay_now     (delay_code),
    .skew_now      (skew_code),
    .trim_even_now (trim_even),
    .trim_odd_now  (trim_odd),
    .height_now    (height),
    .delay_written,
    .delay_we      (hw_we_delay),
    .delay_code    (hw_delay),
    .skew_we       (hw_we_skew),
    .skew_code     (hw_skew),
    .trim_we       (hw_we_trim),
    .trim_even     (hw_trim_even),
    .trim_odd      (hw_trim_odd),
    .height_we     (hw_we_height),
    .height        (height_code),
    .cal_mute,
    .dwell_req, .dwell_count, .dwell_ack, .ones_even, .ones_odd, .errors_even, .errors_odd,
    .marker_seen, .frame_good, .errors_add,
    .align_en, .aligned, .deskew_enable, .deskew_mask, .deskewed,
    .train_done, .training, .clock_timeout, .lanes_valid, .margin_check_done,
    .lane_timeout, .height_clipped, .track_clipped, .cal_fail, .seq_state, .ring_count,
    .rx_valid
  );
endmodule
