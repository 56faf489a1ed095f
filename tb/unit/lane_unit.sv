`timescale 1ps/1fs
// Analog blocks of the model on PRBS7 sources and fixed codes, without the RTL
module lane_unit;
  localparam int LANES = 8;

  logic ready = 1'b0;
  logic ck_tx = 1'b0;
  logic [LANES-1:0][7:0] ser_bits = '0;
  logic [LANES-1:0][127:1] delay_enable_b;
  logic [LANES-1:0][3:0] skew_bits = '0;
  logic [LANES-1:0][5:0] trim_bits = '0;
  logic cal_mute = 1'b0;
  logic word_clk, ring_clk;
  logic [LANES-1:0] lane_clk;
  logic [LANES-1:0][7:0] slicer_bits;

  int delay_code = 64;
  int groups = 2000;
  bit [6:0] tx_state [LANES];
  bit [6:0] rx_state [LANES];
  int rx_seen [LANES];
  longint failures [LANES];
  longint checked [LANES];
  longint ones [LANES];
  bit counting = 1'b0;

  gelic_analog #(.LANES(LANES)) u_analog (
    .ready(ready), .ck_tx(ck_tx), .ser_bits(ser_bits), .clock_bits(8'h55), .drive_current(4'd15),
    .drive_width(2'd1), .delay_enable_b(delay_enable_b), .skew_bits(skew_bits), .trim_even_bits(trim_bits),
    .trim_odd_bits(trim_bits), .cal_mute(cal_mute), .word_clk(word_clk), .ring_clk(ring_clk),
    .lane_clk(lane_clk), .slicer_bits(slicer_bits));

  // next bit from the last seven, newest in bit 0
  function automatic bit predict(int lane, bit [6:0] last);
    return (lane % 2) ? last[0] ^ last[6] : last[5] ^ last[6];
  endfunction

  always @(posedge ck_tx) begin
    for (int lane = 0; lane < LANES; lane++)
      for (int k = 0; k < 8; k++) begin
        bit value;
        value = predict(lane, tx_state[lane]);
        ser_bits[lane][k] <= value;
        tx_state[lane] = {tx_state[lane][5:0], value};
      end
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : check
    always @(posedge lane_clk[lane]) begin
      for (int k = 0; k < 8; k++) begin
        bit value;
        value = slicer_bits[lane][k];
        if (counting && rx_seen[lane] >= 7) begin
          failures[lane] += longint'(value != predict(lane, rx_state[lane]));
          checked[lane]++;
          ones[lane] += longint'(value);
        end
        rx_state[lane] = {rx_state[lane][5:0], value};
        rx_seen[lane]++;
      end
    end
  end

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "lane_unit: no +params");
    void'($value$plusargs("delay=%d", delay_code));
    void'($value$plusargs("groups=%d", groups));
    void'($value$plusargs("stack=%f", gelic_env::stack_um));
    for (int lane = 0; lane < LANES; lane++) begin
      tx_state[lane] = 7'h7f;
      delay_enable_b[lane] = ~((127'(1) << delay_code) - 1);
    end
    gelic_params::load(path);
    #1 ready = 1'b1;
    fork forever #400 ck_tx = !ck_tx; join_none

    #(20 * 800.0);
    counting = 1'b1;
    gelic_channel::clear_window();
    gelic_env::margin_on = 1'b1;
    if ($test$plusargs("scan")) gelic_env::scan_on = 1'b1;
    #(groups * 800.0);
    counting = 1'b0;
    gelic_env::margin_on = 1'b0;
    gelic_env::scan_on = 1'b0;
    for (int lane = 0; lane < LANES; lane++)
      $display("lane %0d failures %0d checked %0d ones %0d margin_even %0.3f margin_odd %0.3f",
               lane, failures[lane], checked[lane], ones[lane], gelic_channel::margin_mv[lane][0],
               gelic_channel::margin_mv[lane][1]);
    $finish;
  end
endmodule
