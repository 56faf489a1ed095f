`timescale 1ps/1fs
// Both slicers retimed on the opposite phase, eight bits a lane clock, bit 0 first
module demux (
  input  logic       ck,
  input  logic       ckb,
  input  logic       lane_clk,
  input  logic       q_even,
  input  logic       q_odd,
  output logic [7:0] slicer_bits
);
  logic [7:0] shift = '0;

  initial slicer_bits = '0;

  always @(posedge ckb) shift = {q_even, shift[7:1]};
  always @(posedge ck) shift = {q_odd, shift[7:1]};

  // The divider switches after ck, so at the lane clock the newest bit is the odd slicer's.
  always @(posedge lane_clk) slicer_bits <= shift;
endmodule
