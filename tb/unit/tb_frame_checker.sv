`timescale 1ps/1fs
// Frame checker: clean frames of its own polynomial pass at any bit alignment; the other polynomial,
// all zeros and all ones fail; one flipped bit fails the frame and is counted once on its own slicer,
// and three flips close together count three.
module tb_frame_checker;
  localparam int NONZERO = -1;
  localparam int FRAME = 0, ZEROS = 1, ONES = 2;

  logic        clk = 1'b0, rst_n = 1'b0, reciprocal = 1'b0, start = 1'b0, valid = 1'b0, odd = 1'b0;
  logic [15:0] bits = '0;
  logic        done, marker_seen, frame_good;
  logic [7:0]  errors_even, errors_odd;
  int          failures = 0;

  frame_checker dut (.*);

  always #800 clk = ~clk;

  function automatic logic [127:0] frame(input int tap);
    logic [133:0] b;
    b[6:0] = 7'h7f;
    for (int n = 7; n < 134; n++) b[n] = b[n - tap] ^ b[n - 7];
    frame = {1'b1, b[133:7]};
  endfunction

  // stream bit s is frame bit (s + shift) % 128; the check starts at word START_WORD
  localparam int START_WORD = 3;

  task automatic run(input string name, input int tap, input logic checker_reciprocal, input int shift,
                     input logic odd_flag, input int mode, input int flip, input logic expect_good,
                     input logic expect_marker, input int expect_even, input int expect_odd,
                     input int second = -1, input int third = -1);
    logic [127:0] expected;
    int extra, flipped, flipped_second, flipped_third, words;

    expected = frame(tap);
    // first extra bit that ends in a word after the start word
    extra = 16 * (START_WORD + 1);
    while ((extra + shift) % 128 != 127) extra++;
    flipped = (flip >= 0) ? extra + flip : -1;
    flipped_second = (second >= 0) ? extra + second : -1;
    flipped_third = (third >= 0) ? extra + third : -1;

    @(negedge clk);
    rst_n = 1'b1;
    reciprocal = checker_reciprocal;
    odd = odd_flag;
    words = 0;
    for (int w = 0; w < 80 && !(w > START_WORD && done); w++) begin
      for (int i = 0; i < 16; i++) begin
        int s;
        s = 16 * w + i;
        case (mode)
          ZEROS:   bits[i] = 1'b0;
          ONES:    bits[i] = 1'b1;
          default: bits[i] = expected[(s + shift) % 128] ^ (s == flipped) ^ (s == flipped_second)
                             ^ (s == flipped_third);
        endcase
      end
      valid = 1'b1;
      start = (w == START_WORD);
      @(negedge clk);
      if (w > START_WORD) words++;
    end
    valid = 1'b0;
    start = 1'b0;

    if (!done) begin
      failures++;
      $display("FAIL %s: no result", name);
    end else begin
      if (frame_good !== expect_good || marker_seen !== expect_marker) begin
        failures++;
        $display("FAIL %s: frame_good %b marker_seen %b", name, frame_good, marker_seen);
      end
      if ((expect_even == NONZERO && errors_even == 0 && errors_odd == 0)
          || (expect_even != NONZERO && (errors_even != expect_even || errors_odd != expect_odd))) begin
        failures++;
        $display("FAIL %s: errors %0d even, %0d odd", name, errors_even, errors_odd);
      end
      if (mode == ZEROS && words != 24) begin
        failures++;
        $display("FAIL %s: gave up after %0d words, not 24", name, words);
      end
    end
    $display("%s: %0d words, good %b, marker %b, errors %0d/%0d", name, words, frame_good, marker_seen, errors_even, errors_odd);
    @(negedge clk);
    rst_n = 1'b0;
  endtask

  initial begin
    // clean frames
    for (int shift = 0; shift < 128; shift += 19) begin
      run($sformatf("even clean shift %0d", shift), 6, 1'b0, shift, 1'b0, FRAME, -1, 1'b1, 1'b1, 0, 0);
      run($sformatf("odd clean shift %0d", shift), 1, 1'b1, shift, 1'b1, FRAME, -1, 1'b1, 1'b1, 0, 0);
    end

    // wrong polynomial, all zeros, all ones
    run("even checker on the odd frame", 1, 1'b0, 7, 1'b0, FRAME, -1, 1'b0, 1'b1, NONZERO, NONZERO);
    run("odd checker on the even frame", 6, 1'b1, 7, 1'b0, FRAME, -1, 1'b0, 1'b1, NONZERO, NONZERO);
    run("all zeros", 6, 1'b0, 0, 1'b0, ZEROS, -1, 1'b0, 1'b0, 0, 0);
    run("all zeros, odd checker", 1, 1'b1, 0, 1'b0, ZEROS, -1, 1'b0, 1'b0, 0, 0);
    run("all ones", 6, 1'b0, 0, 1'b0, ONES, -1, 1'b0, 1'b1, NONZERO, NONZERO);
    run("all ones, odd checker", 1, 1'b1, 0, 1'b0, ONES, -1, 1'b0, 1'b1, NONZERO, NONZERO);

    // one flipped bit; the extra bit sits at an odd stream index when shift is even
    run("even frame, flip on the odd slicer", 6, 1'b0, 10, 1'b0, FRAME, 40, 1'b0, 1'b1, 0, 1);
    run("even frame, flip on the even slicer", 6, 1'b0, 10, 1'b0, FRAME, 41, 1'b0, 1'b1, 1, 0);
    run("odd frame, flip on the odd slicer", 1, 1'b1, 10, 1'b0, FRAME, 100, 1'b0, 1'b1, 0, 1);
    run("odd frame, flip on the even slicer", 1, 1'b1, 10, 1'b0, FRAME, 7, 1'b0, 1'b1, 1, 0);
    run("even frame, word odd, flip on the even slicer", 6, 1'b0, 10, 1'b1, FRAME, 40, 1'b0, 1'b1, 1, 0);
    run("odd frame, word odd, flip on the odd slicer", 1, 1'b1, 3, 1'b1, FRAME, 2, 1'b0, 1'b1, 0, 1);
    run("even frame, last bit before the next marker flipped", 6, 1'b0, 10, 1'b0, FRAME, 127, 1'b0, 1'b1, 1, 0);
    run("even frame, next extra bit flipped", 6, 1'b0, 10, 1'b0, FRAME, 128, 1'b0, 1'b1, 0, 0);
    run("even frame, three flips close together", 6, 1'b0, 10, 1'b0, FRAME, 50, 1'b0, 1'b1, 2, 1, 51, 57);
    run("odd frame, three flips close together", 1, 1'b1, 10, 1'b0, FRAME, 50, 1'b0, 1'b1, 2, 1, 51, 57);
    run("even frame, flip before the marker", 6, 1'b0, 10, 1'b0, FRAME, -20, 1'b1, 1'b1, 0, 0);

    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
