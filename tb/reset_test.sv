`timescale 1ps/1fs
// Reset test of gelic_tx and gelic_rx: every output bit must be 0 or 1 after reset
module reset_test;
  localparam int LANES = 8;

  // clocks, all running before, through and after reset
  logic word_tx = 0, ck_tx = 0, ref_clk = 0, word_rx = 0, ring_clk = 0;
  logic [LANES-1:0] lane_clk = '0;
  logic tx_rst_n = 0, rx_rst_n = 0;

  always #800 word_tx = ~word_tx;
  always #400 ck_tx = ~ck_tx;
  initial begin
    #337;
    forever #800 ref_clk = ~ref_clk;
  end
  initial begin
    #1111;
    forever #800 word_rx = ~word_rx;
  end
  initial begin
    #53;
    forever #357 ring_clk = ~ring_clk;
  end
  for (genvar lane = 0; lane < LANES; lane++) begin : lane_clocks
    initial begin
      #(91 * lane + 17);
      forever #400 lane_clk[lane] = ~lane_clk[lane];
    end
  end

  // register buses, swept over every address after reset
  logic tx_write = 0, rx_write = 0;
  logic [7:0] tx_addr = 0, rx_addr = 0;
  logic [15:0] tx_wdata = 0, rx_wdata = 0;
  logic [15:0] tx_rdata, rx_rdata;

  logic [LANES-1:0][15:0] tx_word;
  logic [LANES-1:0][7:0] ser_bits;
  logic [7:0] clock_bits;
  logic [3:0] drive_current;
  logic [1:0] drive_width;

  logic [LANES-1:0][7:0] slicer_bits = '0;
  logic [LANES-1:0][127:1] delay_enable_b;
  logic [LANES-1:0][3:0] skew_bits;
  logic [LANES-1:0][5:0] trim_even_bits, trim_odd_bits;
  logic cal_mute;
  logic [LANES-1:0][15:0] rx_word;
  logic rx_valid;

  for (genvar lane = 0; lane < LANES; lane++) begin : payload
    assign tx_word[lane] = 16'hA5C3 ^ (16'h1111 * lane);
  end

  gelic_tx #(.LANES(LANES)) tx (
    .word_clk(word_tx), .ck_tx(ck_tx), .rst_n(tx_rst_n),
    .reg_write(tx_write), .reg_addr(tx_addr), .reg_wdata(tx_wdata), .reg_rdata(tx_rdata),
    .tx_word(tx_word), .ser_bits(ser_bits), .clock_bits(clock_bits),
    .drive_current(drive_current), .drive_width(drive_width)
  );

  gelic_rx #(.LANES(LANES)) rx (
    .ref_clk(ref_clk), .rst_n(rx_rst_n),
    .reg_write(rx_write), .reg_addr(rx_addr), .reg_wdata(rx_wdata), .reg_rdata(rx_rdata),
    .word_clk(word_rx), .lane_clk(lane_clk), .slicer_bits(slicer_bits), .ring_clk(ring_clk),
    .delay_enable_b(delay_enable_b), .skew_bits(skew_bits),
    .trim_even_bits(trim_even_bits), .trim_odd_bits(trim_odd_bits), .cal_mute(cal_mute),
    .rx_word(rx_word), .rx_valid(rx_valid)
  );

  // The TX frame loops back into the slicer groups, so the RX sees known bits
  // once the TX leaves reset and nothing unknown before.
  for (genvar lane = 0; lane < LANES; lane++) begin : loopback
    always @(posedge lane_clk[lane]) slicer_bits[lane] <= ser_bits[lane];
  end

  // every output bit, with a name for each group
  localparam int GROUPS = 13;
  localparam int WIDTH = 16 + LANES * 8 + 8 + 4 + 2 + 16 + LANES * 127 + LANES * 4 + LANES * 6 * 2 + 1
                         + LANES * 16 + 1;
  wire [WIDTH-1:0] outputs = {tx_rdata, ser_bits, clock_bits, drive_current, drive_width,
                              rx_rdata, delay_enable_b, skew_bits, trim_even_bits, trim_odd_bits, cal_mute,
                              rx_word, rx_valid};
  string names [GROUPS] = '{"tx.reg_rdata", "tx.ser_bits", "tx.clock_bits", "tx.drive_current",
                            "tx.drive_width", "rx.reg_rdata", "rx.delay_enable_b", "rx.skew_bits",
                            "rx.trim_even_bits", "rx.trim_odd_bits", "rx.cal_mute", "rx.rx_word", "rx.rx_valid"};
  int widths [GROUPS] = '{16, LANES * 8, 8, 4, 2, 16, LANES * 127, LANES * 4, LANES * 6, LANES * 6, 1,
                          LANES * 16, 1};
  logic [WIDTH-1:0] unknown = '0;
  logic checking = 0;

  // An unknown bit turns to 0 in a two-state copy both as it is and inverted.
  bit [WIDTH-1:0] as_is, inverted;
  task automatic sample;
    as_is = outputs;
    inverted = ~outputs;
    unknown |= ~(as_is | inverted);
  endtask

  always @(posedge ref_clk) if (checking) sample();
  always @(negedge ref_clk) if (checking) sample();
  always @(posedge word_tx) if (checking) sample();
  always @(posedge ck_tx) if (checking) sample();
  always @(posedge word_rx) if (checking) sample();
  always @(posedge lane_clk[0]) if (checking) sample();

  // sweep the read addresses on each die's register clock
  always @(posedge ref_clk) if (checking) rx_addr <= rx_addr + 8'd1;
  always @(posedge word_tx) if (checking) tx_addr <= tx_addr + 8'd1;

  initial begin
    int count, top, shown;

    // Reset is released off every clock edge, 50 ns after the clocks start.
    #50013;
    tx_rst_n = 1;
    #2219;
    rx_rst_n = 1;

    // Synchronised releases settle within a few cycles of their clock.
    #100000;
    checking = 1;
    #2000000;
    checking = 0;

    count = 0;
    shown = 0;
    top = WIDTH;
    for (int group = 0; group < GROUPS; group++) begin
      for (int bit_index = widths[group] - 1; bit_index >= 0; bit_index--)
        if (unknown[top - widths[group] + bit_index]) begin
          count++;
          if (shown < 20) $display("# unknown %s bit %0d", names[group], bit_index);
          shown++;
        end
      top -= widths[group];
    end
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end
endmodule
