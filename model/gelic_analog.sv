`timescale 1ps/1fs
// Both dies' analog blocks and the coils: TX lanes, coil pairs, clock receiver and data receivers
module gelic_analog #(
  parameter int LANES = 8
) (
  input  logic                    ready,
  input  logic                    ck_tx,
  input  logic [LANES-1:0][7:0]   ser_bits,
  input  logic [7:0]              clock_bits,
  input  logic [3:0]              drive_current,
  input  logic [1:0]              drive_width,
  input  logic [LANES-1:0][127:1] delay_enable_b,
  input  logic [LANES-1:0][3:0]   skew_bits,
  input  logic [LANES-1:0][5:0]   trim_even_bits,
  input  logic [LANES-1:0][5:0]   trim_odd_bits,
  input  logic                    cal_mute,
  input  logic [1:0]              clock_hyst,
  output logic                    word_clk,
  output logic                    ring_clk,
  output logic [LANES-1:0]        lane_clk,
  output logic [LANES-1:0][7:0]   slicer_bits
);
  logic forwarded;

  for (genvar lane = 0; lane < LANES; lane++) begin : tx
    tx_lane #(.COIL(lane)) u_tx (.ready(ready), .ck_tx(ck_tx), .bits(ser_bits[lane]), .current(drive_current),
                                 .width(drive_width));
  end
  tx_lane #(.COIL(gelic_channel::CLOCK)) u_clock_tx (.ready(ready), .ck_tx(ck_tx), .bits(clock_bits),
                                                     .current(drive_current), .width(drive_width));

  coils u_coils (.ready(ready));

  rx_clock u_clock (.ready(ready), .hyst(clock_hyst), .forwarded(forwarded), .word_clk(word_clk),
                    .ring_clk(ring_clk));

  // The registers' enables are active low and the delay line's are active high.
  for (genvar lane = 0; lane < LANES; lane++) begin : rx
    rx_lane #(.LANE(lane)) u_rx (
      .ready(ready), .ck_in(forwarded), .enable(~delay_enable_b[lane]), .skew(skew_bits[lane]),
      .trim_even(trim_even_bits[lane]), .trim_odd(trim_odd_bits[lane]), .cal(cal_mute),
      .lane_clk(lane_clk[lane]), .slicer_bits(slicer_bits[lane]));
  end
endmodule
