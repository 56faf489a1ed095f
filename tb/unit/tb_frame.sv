`timescale 1ps/1fs
// Training frame of both polynomials: marker place, single run of eight, 65 ones, PRBS7 period
module tb_frame;
  logic        clk = 1'b0, rst_n = 1'b0;
  logic [15:0] even_word, odd_word;
  logic        even_first, odd_first;
  int          failures = 0;

  frame_gen even_gen (.clk(clk), .rst_n(rst_n), .reciprocal(1'b0), .word(even_word), .first(even_first));
  frame_gen odd_gen  (.clk(clk), .rst_n(rst_n), .reciprocal(1'b1), .word(odd_word), .first(odd_first));

  always #800 clk = ~clk;

  logic [31:0][15:0] even_words, odd_words;
  logic [31:0]       even_firsts;

  task automatic check(input string name, input int tap, input logic [31:0][15:0] words, input logic [31:0] firsts);
    logic [383:0] bits;
    logic [15:0]  word;
    int start, ones, run, runs_of_eight, longest;
    string text;

    start = -1;
    for (int w = 0; w < 8; w++) if (firsts[w] && start < 0) start = w;
    if (start < 0) begin
      failures++;
      $display("FAIL %s no frame start", name);
      return;
    end
    for (int f = 0; f < 3; f++)
      for (int w = 0; w < 8; w++) begin
        word = words[start + 8 * f + w];
        for (int i = 0; i < 16; i++) bits[128 * f + 16 * w + i] = word[i];
      end

    for (int n = 128; n < 384; n++)
      if (bits[n] !== bits[n - 128]) begin
        failures++;
        $display("FAIL %s frames differ at bit %0d", name, n);
        return;
      end
    for (int w = 1; w < 8; w++)
      if (firsts[start + w]) begin
        failures++;
        $display("FAIL %s frame start flag inside the frame", name);
      end

    ones = 0;
    for (int n = 0; n < 128; n++) ones += bits[n];
    if (ones != 65) begin
      failures++;
      $display("FAIL %s frame holds %0d ones", name, ones);
    end

    // marker at bits 8..15 of word 7, bounded by zeros
    for (int n = 120; n < 128; n++)
      if (bits[n] !== 1'b1) begin
        failures++;
        $display("FAIL %s marker bit %0d is not one", name, n);
      end
    if (bits[119] !== 1'b0 || bits[128] !== 1'b0) begin
      failures++;
      $display("FAIL %s marker is not bounded by zeros", name);
    end

    // one run of eight ones, none longer, counted cyclically from a zero
    run = 0;
    runs_of_eight = 0;
    longest = 0;
    for (int n = 1; n < 257; n++) begin
      if (bits[n]) run++;
      else begin
        if (run == 8 && n > 128) runs_of_eight++;
        run = 0;
      end
      if (run > longest) longest = run;
    end
    if (runs_of_eight != 1 || longest != 8) begin
      failures++;
      $display("FAIL %s has %0d runs of eight, longest %0d", name, runs_of_eight, longest);
    end

    // bits 0..126 are one PRBS7 period of the lane's polynomial
    for (int n = 0; n < 127; n++)
      if (bits[n] !== (bits[(n + 127 - tap) % 127] ^ bits[(n + 120) % 127])) begin
        failures++;
        $display("FAIL %s bit %0d breaks the recurrence", name, n);
      end

    text = "";
    for (int n = 0; n < 128; n++) text = {text, bits[n] ? "1" : "0"};
    $display("FRAME %s %s", name, text);
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int w = 0; w < 32; w++) begin
      @(negedge clk);
      even_words[w]  = even_word;
      odd_words[w]   = odd_word;
      even_firsts[w] = even_first;
      if (even_first !== odd_first) begin
        failures++;
        $display("FAIL frame starts of the two polynomials differ");
      end
    end
    check("even", 6, even_words, even_firsts);
    check("odd", 1, odd_words, even_firsts);
    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
