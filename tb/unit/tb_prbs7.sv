`timescale 1ps/1fs
// PRBS7 generator, both polynomials: recurrence, period, ones per period and load
module tb_prbs7;
  localparam int WORDS = 24;

  logic        clk = 1'b0, rst_n = 1'b0, load = 1'b0;
  logic [15:0] even_bits, odd_bits;
  int          failures = 0;

  prbs7_gen #(.WIDTH(16)) even_gen (.clk(clk), .rst_n(rst_n), .reciprocal(1'b0), .enable(1'b1), .load(load), .bits(even_bits));
  prbs7_gen #(.WIDTH(16)) odd_gen  (.clk(clk), .rst_n(rst_n), .reciprocal(1'b1), .enable(1'b1), .load(load), .bits(odd_bits));

  always #800 clk = ~clk;

  logic [0:WORDS*16-1] even_stream, odd_stream;

  task automatic check(input string name, input logic [0:WORDS*16-1] stream, input int tap);
    int ones;
    string text;
    // seven ones come just before the first bit, so the recurrence is checked from bit 0 on
    for (int n = 0; n < WORDS * 16; n++) begin
      logic a, b;
      a = (n >= tap) ? stream[n - tap] : 1'b1;
      b = (n >= 7) ? stream[n - 7] : 1'b1;
      if (stream[n] !== (a ^ b)) begin
        failures++;
        $display("FAIL %s bit %0d breaks the recurrence", name, n);
      end
    end
    for (int n = 127; n < WORDS * 16; n++)
      if (stream[n] !== stream[n - 127]) begin
        failures++;
        $display("FAIL %s period is not 127 at bit %0d", name, n);
      end
    ones = 0;
    for (int n = 0; n < 127; n++) ones += stream[n];
    if (ones != 64) begin
      failures++;
      $display("FAIL %s has %0d ones a period", name, ones);
    end
    text = "";
    for (int n = 0; n < WORDS * 16; n++) text = {text, stream[n] ? "1" : "0"};
    $display("STREAM %s %s", name, text);
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    #1;
    for (int w = 0; w < WORDS; w++) begin
      if (w > 0) @(negedge clk);
      for (int i = 0; i < 16; i++) begin
        even_stream[16 * w + i] = even_bits[i];
        odd_stream[16 * w + i]  = odd_bits[i];
      end
    end
    check("even", even_stream, 6);
    check("odd", odd_stream, 1);

    // load returns to the first word
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    for (int i = 0; i < 16; i++)
      if (even_bits[i] !== even_stream[i] || odd_bits[i] !== odd_stream[i]) begin
        failures++;
        $display("FAIL load does not restart the sequence at bit %0d", i);
      end

    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
