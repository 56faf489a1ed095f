`timescale 1ps/1fs
// Checks one training frame in the word stream at any bit alignment.
// After start we hunt for the eight-ones marker, whose last one is the extra bit, so the PRBS state just
// before it is all ones and the next 127 bits are known. We predict them from that state with the lane's
// polynomial, compare 16 bits a word against the stream cut just after the marker, and skip only the next
// extra bit, so a flipped bit fails exactly one prediction and is counted on its own slicer.
// A frame is good with no failed prediction and 65 ones, and without a marker in three frame lengths
// the check ends with marker_seen low, so an all-zero stream never passes.
module frame_checker (
  input  logic        clk,
  input  logic        rst_n,        // released in clk
  input  logic        reciprocal,
  input  logic        start,        // pulse
  input  logic        valid,
  input  logic [15:0] bits,
  input  logic        odd,          // bit 0 of bits came from the odd slicer
  output logic        done,         // held until the next start
  output logic        marker_seen,
  output logic        frame_good,
  output logic [7:0]  errors_even,
  output logic [7:0]  errors_odd
);
  localparam int HUNT_WORDS = 24;

  function automatic logic [4:0] ones_in(input logic [15:0] value);
    logic [4:0] sum;
    sum = '0;
    for (int position = 0; position < 16; position++) sum = sum + 5'(value[position]);
    return sum;
  endfunction

  typedef enum logic [1:0] {IDLE, HUNT, CHECK} phase_t;

  phase_t      phase;
  logic [15:0] previous;
  logic [31:0] window;
  logic [4:0]  hunt_words;
  logic [2:0]  chunk;
  logic [3:0]  marker_end;
  logic [7:0]  ones;

  assign window = {bits, previous};

  // marker end in this word, whose run may start in the word before
  logic       found;
  logic [3:0] found_end;

  always_comb begin
    found     = 1'b0;
    found_end = '0;
    for (int i = 15; i >= 0; i--)
      if (window[i + 9 +: 8] == 8'hff) begin
        found     = 1'b1;
        found_end = 4'(i);
      end
  end

  // prediction from the all-ones state at the marker
  logic [15:0] expected;

  prbs7_gen #(.WIDTH(16)) prediction (
    .clk(clk), .rst_n(rst_n), .reciprocal(reciprocal),
    .enable(valid && phase == CHECK), .load(valid && phase == HUNT),
    .bits(expected)
  );

  // comparison of the stream cut just after the marker
  logic [15:0] received, compared, failed, even_slicer;
  logic [4:0]  failed_even, failed_odd, received_ones;
  logic        last_chunk;

  assign received      = window[marker_end + 5'd1 +: 16];
  assign last_chunk    = (chunk == 3'd7);
  assign compared      = last_chunk ? 16'h7fff : 16'hffff;
  assign failed        = (received ^ expected) & compared;
  assign even_slicer   = (marker_end[0] ^ odd) ? 16'h5555 : 16'haaaa;
  assign failed_even   = ones_in(failed & even_slicer);
  assign failed_odd    = ones_in(failed & ~even_slicer);
  assign received_ones = ones_in(received);

  // sequence
  // A frame holds at most 64 bits of each slicer, so the error counters need no saturation.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      previous    <= '0;
      hunt_words  <= '0;
      chunk       <= '0;
      marker_end  <= '0;
      ones        <= '0;
      done        <= 1'b0;
      marker_seen <= 1'b0;
      frame_good  <= 1'b0;
      errors_even <= '0;
      errors_odd  <= '0;
    end else if (start) begin
      phase       <= HUNT;
      hunt_words  <= '0;
      done        <= 1'b0;
      marker_seen <= 1'b0;
      frame_good  <= 1'b0;
      errors_even <= '0;
      errors_odd  <= '0;
      if (valid) previous <= bits;
    end else if (valid) begin
      previous <= bits;
      case (phase)
        HUNT:
          if (found) begin
            phase       <= CHECK;
            marker_seen <= 1'b1;
            marker_end  <= found_end;
            chunk       <= '0;
            ones        <= '0;
          end else if (hunt_words == 5'(HUNT_WORDS - 1)) begin
            phase <= IDLE;
            done  <= 1'b1;
          end else begin
            hunt_words <= hunt_words + 1'b1;
          end
        CHECK: begin
          chunk       <= chunk + 1'b1;
          ones        <= ones + 8'(received_ones);
          errors_even <= errors_even + 8'(failed_even);
          errors_odd  <= errors_odd + 8'(failed_odd);
          if (last_chunk) begin
            phase      <= IDLE;
            done       <= 1'b1;
            frame_good <= (errors_even == 8'd0) && (errors_odd == 8'd0) && (failed == 16'd0)
                          && (ones + 8'(received_ones) == 8'd65);
          end
        end
        default: ;
      endcase
    end
endmodule
