`timescale 1ps/1fs
// 16:8 gearbox from the TX word clock to ck_tx, which runs at twice the rate with its rising edges on
// word_clk's. The word is held for a whole word_clk cycle next to a toggle that flips with every word.
// On the ck_tx edge halfway through a word the toggle differs from its last sample and we take the low
// byte, and on the next edge it does not and we take the high byte, so bit 0 leaves first.
module tx_gearbox #(
  parameter int LANES = 1
) (
  input  logic                   word_clk,
  input  logic                   ck_tx,
  input  logic                   rst_n,
  input  logic [LANES-1:0][15:0] word,     // word_clk domain
  output logic [LANES-1:0][7:0]  bits      // ck_tx domain, bit 0 first
);
  logic word_rst_n, bit_rst_n;

  sync_bit word_reset (.clk(word_clk), .rst_n(rst_n), .d(1'b1), .q(word_rst_n));
  sync_bit bit_reset  (.clk(ck_tx),    .rst_n(rst_n), .d(1'b1), .q(bit_rst_n));

  // word side
  logic [LANES-1:0][15:0] held;
  logic                   toggle;

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      held   <= '0;
      toggle <= 1'b0;
    end else begin
      held   <= word;
      toggle <= ~toggle;
    end

  // ck_tx side; both clocks come from the same source, so held and toggle are read as synchronous paths
  logic                  seen;
  logic [LANES-1:0][7:0] low, high;

  for (genvar lane = 0; lane < LANES; lane++) begin : halves
    assign low[lane]  = held[lane][7:0];
    assign high[lane] = held[lane][15:8];
  end

  always_ff @(posedge ck_tx or negedge bit_rst_n)
    if (!bit_rst_n) begin
      seen <= 1'b0;
      bits <= '0;
    end else begin
      seen <= toggle;
      bits <= (toggle != seen) ? low : high;
    end
endmodule
