`timescale 1ps/1fs
// Lane deskew: markers up to three words apart must come out in the same word, a masked dead lane
// must not hold the others back, and a skew of four words must never be reported as deskewed. The
// delays and the flag hold while enable is low, and the flag clears within a few ref_clk cycles of a
// new enable.
module tb_lane_deskew;
  localparam int LANES = 4;

  logic                   word_clk = 1'b0, ref_clk = 1'b0, rst_n = 1'b0, enable = 1'b0;
  logic [LANES-1:0]       lane_mask = '1, word_marker = '0, dead = '0;
  logic [LANES-1:0][15:0] word = '0, rx_word;
  logic                   deskewed;
  int                     failures = 0;
  int                     skew [LANES];

  lane_deskew #(.LANES(LANES)) dut (.*);

  always #800 word_clk = ~word_clk;
  always #811 ref_clk = ~ref_clk;

  // lane words count through the frame; lane i runs skew[i] words late, word 7 holds the marker
  int count = 0;

  always @(posedge word_clk) begin
    #1;
    for (int lane = 0; lane < LANES; lane++) begin
      int index;
      index = count - skew[lane];
      word[lane]        = dead[lane] ? 16'h0000 : 16'((index << 4) | lane);
      word_marker[lane] = !dead[lane] && (index % 8 == 7);
    end
    count++;
  end

  task automatic run(input string name, input int s0, input int s1, input int s2, input int s3,
                     input logic [LANES-1:0] mask, input logic [LANES-1:0] no_marker, input logic expected);
    int   cycles;
    logic result;
    skew[0] = s0 + 8;
    skew[1] = s1 + 8;
    skew[2] = s2 + 8;
    skew[3] = s3 + 8;
    lane_mask = mask;
    dead = no_marker;
    @(negedge ref_clk);
    enable = 1'b1;
    repeat (6) @(negedge ref_clk);
    if (deskewed !== 1'b0 && !(expected && s0 == 0 && s1 == 0 && s2 == 0 && s3 == 0)) begin
      failures++;
      $display("FAIL %s: last result still shown six cycles after enable", name);
    end
    cycles = 6;
    while (!deskewed && cycles < 100) begin
      @(negedge ref_clk);
      cycles++;
    end
    result = deskewed;
    if (result !== expected) begin
      failures++;
      $display("FAIL %s: deskewed %b", name, result);
    end
    @(negedge ref_clk);
    enable = 1'b0;
    // the delays hold once enable is low: every counted lane shows the same word index
    repeat (8) @(negedge ref_clk);
    if (expected)
      repeat (16) begin
        int index;
        @(posedge word_clk);
        #2;
        index = -1;
        for (int lane = 0; lane < LANES; lane++)
          if (mask[lane]) begin
            if (index < 0) index = int'(rx_word[lane] >> 4);
            else if (int'(rx_word[lane] >> 4) != index) begin
              failures++;
              $display("FAIL %s: lane %0d gives word %0d, lane 0 word %0d", name, lane, rx_word[lane] >> 4, index);
            end
          end
      end
    if (deskewed !== result) begin
      failures++;
      $display("FAIL %s: deskewed does not hold with enable low", name);
    end
    $display("%s: deskewed %b after %0d ref cycles", name, result, cycles);
  endtask

  initial begin
    for (int lane = 0; lane < LANES; lane++) skew[lane] = 8;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    run("no skew", 0, 0, 0, 0, 4'b1111, 4'b0000, 1'b1);
    run("skews 0 1 3 2", 0, 1, 3, 2, 4'b1111, 4'b0000, 1'b1);
    run("skews 3 0 2 0", 3, 0, 2, 0, 4'b1111, 4'b0000, 1'b1);
    run("dead lane 2 masked", 1, 0, 0, 2, 4'b1011, 4'b0100, 1'b1);
    run("dead lane 2 counted", 1, 0, 0, 2, 4'b1111, 4'b0100, 1'b0);
    run("skew of four words", 0, 4, 1, 1, 4'b1111, 4'b0000, 1'b0);
    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
