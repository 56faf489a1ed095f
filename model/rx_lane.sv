`timescale 1ps/1fs
// One RX data lane: front end, two slicers on the delayed clock, divider and demux
module rx_lane #(
  parameter int LANE = 0
) (
  input  logic         ready,
  input  logic         ck_in,
  input  logic [127:1] enable,
  input  logic [3:0]   skew,
  input  logic [5:0]   trim_even,
  input  logic [5:0]   trim_odd,
  input  logic         cal,
  output logic         lane_clk,
  output logic [7:0]   slicer_bits
);
  logic ck, ckb, q_even, q_odd;

  preamp #(.RX(LANE), .FRONT(gelic_channel::DATA)) u_preamp (.ready(ready));
  ac_couple u_ac (.ready(ready));
  delay_line u_delay (.ready(ready), .ck_in(ck_in), .enable(enable), .skew(skew), .ck(ck), .ckb(ckb));
  slicer #(.LANE(LANE), .ODD(1'b0)) u_even (.ready(ready), .ck(ck), .trim(trim_even), .cal(cal), .q(q_even));
  slicer #(.LANE(LANE), .ODD(1'b1)) u_odd (.ready(ready), .ck(ckb), .trim(trim_odd), .cal(cal), .q(q_odd));
  rx_divider #(.RATIO(4)) u_divider (.ck(ck), .divided(lane_clk));
  demux u_demux (.ck(ck), .ckb(ckb), .lane_clk(lane_clk), .q_even(q_even), .q_odd(q_odd), .slicer_bits(slicer_bits));
endmodule
