`timescale 1ps/1fs
// Receive logic of one data lane, with the 8:16 gearbox and bit slip on the lane clock, the FIFO into
// word_rx, and the dwells that training asks for from ref_clk. A dwell request toggle crosses into word_rx,
// which lets FLUSH_WORDS words pass so that codes written just before have reached the words, then counts
// ones on four words or checks one frame, and answers by bringing its own toggle to the request's level.
// The results hold until the next request, so ref_clk reads them once the answer has crossed, and with
// word_rx stopped no answer comes.
module lane_rx #(
  parameter int FLUSH_WORDS = 6
) (
  input  logic        lane_clk,
  input  logic [7:0]  slicer_bits,
  input  logic        word_clk,
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        reciprocal,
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
  output logic        aligned,
  output logic [15:0] word,
  output logic        word_marker
);
  // resets
  logic lane_rst_n, word_rst_n, ref_rst_n;

  sync_bit lane_reset (.clk(lane_clk), .rst_n(rst_n), .d(1'b1), .q(lane_rst_n));
  sync_bit word_reset (.clk(word_clk), .rst_n(rst_n), .d(1'b1), .q(word_rst_n));
  sync_bit ref_reset  (.clk(ref_clk),  .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));

  // lane clock side
  logic        align_lane, lane_valid, lane_odd, lane_aligned;
  logic [15:0] lane_word;

  sync_bit align_sync (.clk(lane_clk), .rst_n(lane_rst_n), .d(align_en), .q(align_lane));

  rx_gearbox gearbox (
    .lane_clk(lane_clk), .rst_n(lane_rst_n), .slicer_bits(slicer_bits), .align_en(align_lane),
    .word_valid(lane_valid), .word(lane_word), .word_odd(lane_odd), .aligned(lane_aligned)
  );

  sync_bit aligned_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(lane_aligned), .q(aligned));

  // into word_rx
  logic        valid, odd;
  logic [15:0] bits;

  lane_fifo #(.WIDTH(17)) fifo (
    .write_clk(lane_clk), .write_rst_n(lane_rst_n), .write_en(lane_valid),
    .write_data({lane_odd, lane_word}),
    .read_clk(word_clk), .read_rst_n(word_rst_n), .read_valid(valid), .read_data({odd, bits})
  );

  assign word        = bits;
  assign word_marker = valid && (bits[15:7] == 9'b111111110);

  // dwell request
  logic request_sync, requested, count_mode, answer;

  sync_bit request (.clk(word_clk), .rst_n(word_rst_n), .d(dwell_req), .q(request_sync));

  typedef enum logic [1:0] {IDLE, FLUSH, COUNT, CHECK} dwell_t;

  dwell_t     dwell;
  logic [4:0] words;
  logic       check_start, check_done;

  assign check_start = (dwell == FLUSH) && valid && (words == 5'(FLUSH_WORDS - 1)) && !count_mode;

  // ones on each slicer
  logic [15:0] even_slicer;
  logic [3:0]  word_even, word_odd;

  assign even_slicer = odd ? 16'haaaa : 16'h5555;

  always_comb begin
    word_even = '0;
    word_odd  = '0;
    for (int i = 0; i < 16; i++)
      if (even_slicer[i]) word_even = word_even + 4'(bits[i]);
      else                word_odd  = word_odd + 4'(bits[i]);
  end

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      requested    <= 1'b0;
      count_mode   <= 1'b0;
      dwell        <= IDLE;
      words        <= '0;
      ones_even    <= '0;
      ones_odd     <= '0;
      answer       <= 1'b0;
    end else begin
      case (dwell)
        IDLE:
          // dwell_count is held with the toggle, so it is steady once the toggle has crossed
          if (request_sync != answer) begin
            dwell      <= FLUSH;
            words      <= '0;
            requested  <= request_sync;
            count_mode <= dwell_count;
          end
        FLUSH:
          if (valid) begin
            if (words == 5'(FLUSH_WORDS - 1)) begin
              if (count_mode) dwell <= COUNT;
              else            dwell <= CHECK;
              words     <= '0;
              ones_even <= '0;
              ones_odd  <= '0;
            end else begin
              words <= words + 1'b1;
            end
          end
        COUNT:
          if (valid) begin
            ones_even <= ones_even + 6'(word_even);
            ones_odd  <= ones_odd + 6'(word_odd);
            words     <= words + 1'b1;
            if (words == 5'd3) begin
              dwell  <= IDLE;
              answer <= requested;
            end
          end
        CHECK:
          if (check_done) begin
            dwell  <= IDLE;
            answer <= requested;
          end
      endcase
    end

  frame_checker frame_check (
    .clk(word_clk), .rst_n(word_rst_n), .reciprocal(reciprocal), .start(check_start),
    .valid(valid), .bits(bits), .odd(odd), .done(check_done), .marker_seen(marker_seen),
    .frame_good(frame_good), .errors_even(errors_even), .errors_odd(errors_odd)
  );

  sync_bit answer_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(answer), .q(dwell_ack));
endmodule
