`timescale 1ps/1fs
// TX logic: registers, the training frame and the 16:8 gearboxes for every data lane.
// Even lanes send the x^7 + x^6 + 1 frame and odd lanes the reciprocal one. The lanes change between
// frame and mission words only at a frame start, so a CTRL write never cuts a frame short, and the
// clock lane sends 1010 from reset on.
module gelic_tx
  import gelic_regmap_pkg::*;
#(
  parameter int LANES = 8
) (
  input  logic                   word_clk,
  input  logic                   ck_tx,
  input  logic                   rst_n,
  input  logic                   reg_write,
  input  logic [7:0]             reg_addr,
  input  logic [15:0]            reg_wdata,
  output logic [15:0]            reg_rdata,
  input  logic [LANES-1:0][15:0] tx_word,
  output logic [LANES-1:0][7:0]  ser_bits,
  output logic [7:0]             clock_bits,
  output logic [3:0]             drive_current,
  output logic [1:0]             drive_width
);
  logic word_rst_n;

  sync_bit word_reset (.clk(word_clk), .rst_n(rst_n), .d(1'b1), .q(word_rst_n));

  // registers
  logic       mission, distance_mode;
  logic [3:0] long_current, short_current;
  logic [1:0] long_width, short_width;

  tx_regs regs (
    .clk(word_clk), .rst_n(rst_n), .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .mission(mission), .distance_mode(distance_mode),
    .long_current(long_current), .long_width(long_width),
    .short_current(short_current), .short_width(short_width)
  );

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      drive_current <= TX_DRIVE_LONG_LONG_CURRENT_RESET;
      drive_width   <= TX_DRIVE_LONG_LONG_WIDTH_RESET;
    end else begin
      drive_current <= distance_mode ? short_current : long_current;
      drive_width   <= distance_mode ? short_width : long_width;
    end

  // frames
  logic [15:0] even_frame, odd_frame;
  logic        frame_first;

  frame_gen even_gen (.clk(word_clk), .rst_n(word_rst_n), .reciprocal(1'b0), .word(even_frame), .first(frame_first));

  // the odd generator runs in step with the even one, so its frame start is not needed
  /* verilator lint_off PINCONNECTEMPTY */
  frame_gen odd_gen (.clk(word_clk), .rst_n(word_rst_n), .reciprocal(1'b1), .word(odd_frame), .first());
  /* verilator lint_on PINCONNECTEMPTY */

  // lane words
  logic                   sending_mission, mission_now;
  logic [LANES-1:0][15:0] lane_word;

  assign mission_now = frame_first ? mission : sending_mission;

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      sending_mission <= 1'b0;
      lane_word       <= '0;
    end else begin
      sending_mission <= mission_now;
      for (int lane = 0; lane < LANES; lane++)
        lane_word[lane] <= mission_now ? tx_word[lane] : (lane[0] ? odd_frame : even_frame);
    end

  tx_gearbox #(.LANES(LANES)) gearbox (
    .word_clk(word_clk), .ck_tx(ck_tx), .rst_n(rst_n), .word(lane_word), .bits(ser_bits)
  );

  assign clock_bits = 8'h55;
endmodule
