`timescale 1ps/1fs
// Clock detect for the forwarded word clock, judged from ref.
// A Gray counter runs on word_clk and is synchronised into ref, where its advance is measured over windows
// of WINDOW ref cycles. Both clocks are 625 MHz, so a window passes when the count moved by WINDOW within
// TOLERANCE counts (1 %), and the clock is reported present after two passing windows in a row.
// A stopped clock, or one that noise toggles at another rate, never gives two passing windows.
module clock_detect #(
  parameter int WINDOW = 200,
  parameter int TOLERANCE = 2
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic word_clk,
  input  logic enable,      // level; measurement restarts when it rises
  output logic present      // two windows in a row at 625 MHz +-1 %
);
  localparam int WIDTH = 10;

  // word clock side
  logic             word_rst_n;
  logic [WIDTH-1:0] word_count;
  logic [WIDTH-1:0] word_gray;

  sync_bit word_reset (.clk(word_clk), .rst_n(rst_n), .d(1'b1), .q(word_rst_n));

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      word_count <= '0;
      word_gray  <= '0;
    end else begin
      word_count <= word_count + 1'b1;
      word_gray  <= (word_count + 1'b1) ^ ((word_count + 1'b1) >> 1);
    end

  // into ref
  logic [WIDTH-1:0] gray_meta, gray_sync;
  logic [WIDTH-1:0] sampled;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= word_gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int position = 0; position < WIDTH; position++) sampled[position] = ^(gray_sync >> position);

  // windows
  logic [7:0]       cycles;
  logic [WIDTH-1:0] start_count;
  logic [WIDTH-1:0] advance;
  logic             running;
  logic             last_passed;

  assign advance = sampled - start_count;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      cycles      <= '0;
      start_count <= '0;
      running     <= 1'b0;
      last_passed <= 1'b0;
      present     <= 1'b0;
    end else if (!enable) begin
      running     <= 1'b0;
      last_passed <= 1'b0;
      present     <= 1'b0;
    end else if (!running || cycles == 8'(WINDOW - 1)) begin
      cycles      <= '0;
      start_count <= sampled;
      running     <= 1'b1;
      if (running) begin
        last_passed <= advance >= WIDTH'(WINDOW - TOLERANCE) && advance <= WIDTH'(WINDOW + TOLERANCE);
        present     <= last_passed && advance >= WIDTH'(WINDOW - TOLERANCE) &&
                       advance <= WIDTH'(WINDOW + TOLERANCE);
      end
    end else begin
      cycles <= cycles + 1'b1;
    end
endmodule
