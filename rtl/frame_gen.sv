`timescale 1ps/1fs
// Training frame, one 16-bit word a cycle.
// A frame is eight words: one PRBS7 period of 127 bits and an extra one, which turns the period's
// run of seven ones into the eight-ones marker. The generator restarts from the all-ones state at
// every frame, so the marker lands on bits 8..15 of word 7 with the extra one at bit 15.
module frame_gen (
  input  logic        clk,
  input  logic        rst_n,        // released in clk
  input  logic        reciprocal,
  output logic [15:0] word,
  output logic        first        // word holds bits 0..15 of a frame
);
  logic [2:0]  index;
  logic [15:0] bits;

  prbs7_gen #(.WIDTH(16)) prbs (
    .clk(clk), .rst_n(rst_n), .reciprocal(reciprocal),
    .enable(1'b1), .load(index == 3'd7), .bits(bits)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      index <= '0;
      word  <= '0;
      first <= 1'b0;
    end else begin
      index <= index + 1'b1;
      word  <= (index == 3'd7) ? {1'b1, bits[14:0]} : bits;
      first <= (index == 3'd0);
    end
endmodule
