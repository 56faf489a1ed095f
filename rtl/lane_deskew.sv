`timescale 1ps/1fs
// Lane deskew on word_rx, which delays each lane by 0 to 3 words so that the frame markers of all lanes
// in lane_mask come out in the same word. While enable is set, every lane counts the words since its last
// marker, and in the word where the last lane's marker arrives those counts are the delays.
// deskewed is set when a second frame gives the same delays, cleared when enable rises and held with the
// delays while enable is low, and a skew of four words or more never sets it.
module lane_deskew #(
  parameter int LANES = 8
) (
  input  logic                   word_clk,
  input  logic                   ref_clk,
  input  logic                   rst_n,
  input  logic                   enable,       // ref_clk domain, level
  input  logic [LANES-1:0]       lane_mask,    // ref_clk domain, steady while enable is set
  input  logic [LANES-1:0][15:0] word,
  input  logic [LANES-1:0]       word_marker,
  output logic [LANES-1:0][15:0] rx_word,
  output logic                   deskewed      // ref_clk domain
);
  logic word_rst_n, ref_rst_n, enable_word;

  sync_bit word_reset (.clk(word_clk), .rst_n(rst_n), .d(1'b1), .q(word_rst_n));
  sync_bit ref_reset  (.clk(ref_clk),  .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
  sync_bit enable_sync (.clk(word_clk), .rst_n(word_rst_n), .d(enable), .q(enable_word));

  // word ages since each lane's marker
  logic [2:0]       age [LANES];
  logic [2:0]       next_age [LANES];
  logic [1:0]       measured [LANES];
  logic [1:0]       delay [LANES];
  logic [LANES-1:0] recent, same;
  logic             complete, settled, enable_last;

  for (genvar lane = 0; lane < LANES; lane++) begin : count
    assign next_age[lane] = word_marker[lane] ? 3'd0 : ((age[lane] == 3'd7) ? 3'd7 : age[lane] + 3'd1);
    assign recent[lane]   = !lane_mask[lane] || (next_age[lane] <= 3'd3);
    assign measured[lane] = lane_mask[lane] ? next_age[lane][1:0] : 2'd0;
    assign same[lane]     = (measured[lane] == delay[lane]);
  end

  assign complete = &recent && |(word_marker & lane_mask);

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      for (int lane = 0; lane < LANES; lane++) begin
        age[lane]   <= 3'd7;
        delay[lane] <= 2'd0;
      end
      settled     <= 1'b0;
      enable_last <= 1'b0;
    end else if (enable_word) begin
      enable_last <= 1'b1;
      for (int lane = 0; lane < LANES; lane++) age[lane] <= next_age[lane];
      if (!enable_last) begin
        settled <= 1'b0;
      end else if (complete) begin
        for (int lane = 0; lane < LANES; lane++) delay[lane] <= measured[lane];
        settled <= &same;
      end
    end else begin
      enable_last <= 1'b0;
      for (int lane = 0; lane < LANES; lane++) age[lane] <= 3'd7;
    end

  // delay lines
  logic [15:0] stages [LANES][3];

  for (genvar lane = 0; lane < LANES; lane++) begin : line
    always_ff @(posedge word_clk or negedge word_rst_n)
      if (!word_rst_n) begin
        stages[lane][0] <= '0;
        stages[lane][1] <= '0;
        stages[lane][2] <= '0;
        rx_word[lane]   <= '0;
      end else begin
        stages[lane][0] <= word[lane];
        stages[lane][1] <= stages[lane][0];
        stages[lane][2] <= stages[lane][1];
        rx_word[lane]   <= (delay[lane] == 2'd0) ? word[lane] : stages[lane][delay[lane] - 2'd1];
      end
  end

  sync_bit settled_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(settled), .q(deskewed));
endmodule
