`timescale 1ps/1fs
// One receive lane with its three clocks: count dwells on fixed patterns, check dwells on clean frames
// of both polynomials, the wrong polynomial, zeros and single flipped bits, word alignment and the
// marker flag, a second request during a dwell, and a dwell asked for while the forwarded clock is
// stopped, which must not be answered.
module tb_lane_rx;
  localparam int FRAME = 0, CONSTANT = 1;

  logic        lane_clk = 1'b0, word_clk = 1'b0, ref_clk = 1'b0, rst_n = 1'b0;
  logic [7:0]  slicer_bits = '0;
  logic        reciprocal = 1'b0, dwell_req = 1'b0, dwell_count = 1'b0, align_en = 1'b0;
  logic        dwell_ack, marker_seen, frame_good, aligned, word_marker;
  logic [5:0]  ones_even, ones_odd;
  logic [7:0]  errors_even, errors_odd;
  logic [15:0] word;
  int          failures = 0;

  lane_rx dut (.*);

  // the forwarded clock gives lane_clk and word_clk; ref_clk is unrelated
  logic forwarded = 1'b1;

  initial forever begin
    #400;
    if (forwarded) lane_clk = ~lane_clk;
  end
  initial begin
    #530;
    forever begin
      if (forwarded) word_clk = ~word_clk;
      #800;
    end
  end
  always #798.5 ref_clk = ~ref_clk;

  // slicer bits, bit 0 first
  int           mode = CONSTANT, flip = -1, shift = 0;
  logic [7:0]   constant_bits = '0;
  logic [127:0] frame_bits;
  longint       sent = 0;

  function automatic logic [127:0] frame(input int tap);
    logic [133:0] b;
    b[6:0] = 7'h7f;
    for (int n = 7; n < 134; n++) b[n] = b[n - tap] ^ b[n - 7];
    frame = {1'b1, b[133:7]};
  endfunction

  always @(posedge lane_clk) begin
    #50;
    for (int i = 0; i < 8; i++) begin
      int f;
      f = int'((sent + i + shift) % 128);
      slicer_bits[i] = (mode == FRAME) ? frame_bits[f] ^ (f == flip) : constant_bits[i];
    end
    sent += 8;
  end

  // dwells from the ref_clk side
  task automatic dwell(input logic count, input int limit, output bit answered, output int cycles);
    logic last;
    @(negedge ref_clk);
    last = dwell_ack;
    dwell_count = count;
    dwell_req = ~dwell_req;
    cycles = 0;
    while (dwell_ack == last && cycles < limit) begin
      @(negedge ref_clk);
      cycles++;
    end
    answered = (dwell_ack != last);
  endtask

  task automatic count_ones(input logic [7:0] pattern, input int even, input int odd);
    bit answered;
    int cycles;
    mode = CONSTANT;
    constant_bits = pattern;
    dwell(1'b1, 200, answered, cycles);
    if (!answered || ones_even != even || ones_odd != odd) begin
      failures++;
      $display("FAIL count dwell on %b: answered %b, ones %0d even, %0d odd", pattern, answered, ones_even, ones_odd);
    end
  endtask

  task automatic check(input string name, input int tap, input int flipped, input logic good,
                       input logic marker, input int even, input int odd);
    bit answered;
    int cycles;
    mode = FRAME;
    frame_bits = frame(tap);
    flip = flipped;
    dwell(1'b0, 200, answered, cycles);
    $display("%s: %0d ref cycles, good %b, marker %b, errors %0d/%0d", name, cycles, frame_good, marker_seen, errors_even, errors_odd);
    if (!answered || frame_good !== good || marker_seen !== marker
        || (even >= 0 && (errors_even != even || errors_odd != odd))
        || (even < 0 && errors_even == 0 && errors_odd == 0)) begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  initial begin
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (20) @(negedge ref_clk);

    // count dwells; bits 0, 2, 4 and 6 come from the even slicer
    count_ones(8'h55, 32, 0);
    count_ones(8'h02, 0, 8);
    count_ones(8'hff, 32, 32);
    count_ones(8'h00, 0, 0);

    // check dwells, even lane then odd lane
    check("even clean", 6, -1, 1'b1, 1'b1, 0, 0);
    check("even, flip on the even slicer", 6, 40, 1'b0, 1'b1, 1, 0);
    check("even, flip on the odd slicer", 6, 41, 1'b0, 1'b1, 0, 1);
    check("even checker, odd frame", 1, -1, 1'b0, 1'b1, -1, -1);
    reciprocal = 1'b1;
    check("odd clean", 1, -1, 1'b1, 1'b1, 0, 0);
    check("odd, flip on the odd slicer", 1, 77, 1'b0, 1'b1, 0, 1);
    check("odd checker, even frame", 6, -1, 1'b0, 1'b1, -1, -1);
    begin
      bit answered;
      int cycles;
      mode = CONSTANT;
      constant_bits = 8'h00;
      dwell(1'b0, 200, answered, cycles);
      $display("all zeros: %0d ref cycles, good %b, marker %b", cycles, frame_good, marker_seen);
      if (!answered || frame_good || marker_seen) begin
        failures++;
        $display("FAIL all zeros: answered %b, good %b, marker %b", answered, frame_good, marker_seen);
      end
    end

    // word alignment and the marker flag, from two bit offsets
    for (int attempt = 0; attempt < 2; attempt++) begin
      shift = (attempt == 0) ? 5 : 14;
      mode = FRAME;
      frame_bits = frame(1);
      flip = -1;
      @(negedge ref_clk);
      align_en = 1'b1;
      begin
        int cycles;
        cycles = 0;
        while (!aligned && cycles < 400) begin
          @(negedge ref_clk);
          cycles++;
        end
        $display("aligned after %0d ref cycles", cycles);
        if (!aligned) begin
          failures++;
          $display("FAIL not aligned");
        end
      end
      begin
        int markers, index;
        markers = 0;
        index = -1;
        repeat (32) begin
          @(posedge word_clk);
          #1;
          if (index >= 0) index = (index + 1) % 8;
          if (word_marker) begin
            markers++;
            if (index >= 0 && index != 7) begin
              failures++;
              $display("FAIL marker flag on word %0d of the frame", index);
            end
            index = 7;
          end
          if (index >= 0 && word != frame_bits[16 * index +: 16]) begin
            failures++;
            $display("FAIL word %h is not frame word %0d", word, index);
          end
        end
        if (markers != 4) begin
          failures++;
          $display("FAIL %0d markers in 32 words", markers);
        end
      end
      align_en = 1'b0;
      check("odd clean, aligned", 1, -1, 1'b1, 1'b1, 0, 0);
    end

    // a second request during a dwell is answered after the first
    begin
      int changes, cycles;
      logic last;
      mode = CONSTANT;
      constant_bits = 8'h55;
      @(negedge ref_clk);
      last = dwell_ack;
      dwell_count = 1'b1;
      dwell_req = ~dwell_req;
      repeat (5) @(negedge ref_clk);
      dwell_req = ~dwell_req;
      changes = 0;
      cycles = 0;
      while (cycles < 200) begin
        @(negedge ref_clk);
        if (dwell_ack != last) changes++;
        last = dwell_ack;
        cycles++;
      end
      if (changes != 2 || dwell_ack != dwell_req || ones_even != 32) begin
        failures++;
        $display("FAIL two requests: %0d answers, ack %b, request %b", changes, dwell_ack, dwell_req);
      end
    end

    // forwarded clock stopped: no answer, then the pending dwell ends once it is back
    begin
      bit answered;
      int cycles;
      @(negedge ref_clk);
      forwarded = 1'b0;
      dwell(1'b0, 2000, answered, cycles);
      if (answered) begin
        failures++;
        $display("FAIL a dwell was answered with the forwarded clock stopped");
      end
      forwarded = 1'b1;
      repeat (200) @(negedge ref_clk);
      if (dwell_ack != dwell_req) begin
        failures++;
        $display("FAIL the pending dwell did not end after the clock came back");
      end
    end
    check("odd clean, after the clock stop", 1, -1, 1'b1, 1'b1, 0, 0);
    check("odd, flip on the even slicer, after the clock stop", 1, 2, 1'b0, 1'b1, 1, 0);

    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
