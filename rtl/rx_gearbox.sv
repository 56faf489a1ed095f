`timescale 1ps/1fs
// 8:16 gearbox with bit slip, on the lane clock.
// The last 32 received bits sit in a shift register, and every second cycle a word is cut out of it at a
// 4-bit offset, so the word rate never changes when the offset does. While align_en is set, we look for
// the eight-ones marker in the last two words and move the offset by the marker's distance from bits
// 8..15 in one step. aligned is set once a later frame shows the marker in place and is cleared while
// align_en is low, so a new alignment never starts from a stale flag.
module rx_gearbox (
  input  logic        lane_clk,
  input  logic        rst_n,        // released in lane_clk
  input  logic [7:0]  slicer_bits,
  input  logic        align_en,     // lane_clk domain
  output logic        word_valid,
  output logic [15:0] word,
  output logic        word_odd,     // bit 0 of the word came from the odd slicer
  output logic        aligned
);
  // deserialiser
  logic [31:0] history;
  logic        phase;
  logic [3:0]  offset;

  always_ff @(posedge lane_clk or negedge rst_n)
    if (!rst_n) begin
      history    <= '0;
      phase      <= 1'b0;
      word_valid <= 1'b0;
      word       <= '0;
      word_odd   <= 1'b0;
    end else begin
      history    <= {slicer_bits, history[31:8]};
      phase      <= ~phase;
      word_valid <= phase;
      if (phase) begin
        word     <= history[{1'b0, offset} +: 16];
        word_odd <= offset[0];
      end
    end

  // marker search over the last two words
  logic [15:0] previous;
  logic [31:0] window;
  logic        found;
  logic [3:0]  position;

  assign window = {word, previous};

  always_comb begin
    found    = 1'b0;
    position = '0;
    for (int p = 24; p >= 0; p--)
      if (window[p +: 8] == 8'hff) begin
        found    = 1'b1;
        position = 4'(p);
      end
  end

  // slip control
  // The first word cut at a new offset does not follow on from the one before, so the search skips
  // one word after every slip.
  logic holdoff;

  always_ff @(posedge lane_clk or negedge rst_n)
    if (!rst_n) begin
      previous   <= '0;
      offset     <= '0;
      holdoff    <= 1'b0;
      aligned    <= 1'b0;
    end else begin
      if (!align_en) aligned <= 1'b0;

      if (word_valid) begin
        previous <= word;
        holdoff  <= 1'b0;
        if (align_en && !holdoff && found) begin
          if (position == 4'd8) begin
            aligned <= 1'b1;
          end else begin
            offset  <= offset + position + 4'd8;
            holdoff <= 1'b1;
            aligned <= 1'b0;
          end
        end
      end
    end
endmodule
