`timescale 1ps/1fs
// 8:16 gearbox with bit slip: from each of the 16 bit offsets of the frame against the word grid it
// must put the marker at bits 8..15, give the frame's own words after it, and flag the slicer of bit 0.
// It must not slip while align_en is low.
module tb_rx_gearbox;
  logic        lane_clk = 1'b0, rst_n = 1'b0, align_en = 1'b0;
  logic [7:0]  slicer_bits = '0;
  logic        word_valid, word_odd, aligned;
  logic [15:0] word;
  int          failures = 0;

  rx_gearbox dut (.*);

  always #400 lane_clk = ~lane_clk;

  function automatic logic [127:0] frame();
    logic [133:0] b;
    b[6:0] = 7'h7f;
    for (int n = 7; n < 134; n++) b[n] = b[n - 6] ^ b[n - 7];
    frame = {1'b1, b[133:7]};
  endfunction

  logic [127:0] expected;
  int           position;

  // the stream starts at frame bit 128 - shift, so frame bit f is stream bit f + shift (mod 128)
  task automatic drive(input int shift);
    @(negedge lane_clk);
    for (int i = 0; i < 8; i++) slicer_bits[i] = expected[(position + i + 128 - shift) % 128];
    position += 8;
  endtask

  task automatic run(input int shift);
    int cycles, checked;
    logic [15:0] previous;

    rst_n = 1'b0;
    align_en = 1'b0;
    position = 0;
    drive(shift);
    rst_n = 1'b1;

    // no slip without align_en: words stay on the reset grid
    repeat (64) begin
      drive(shift);
      if (aligned || dut.offset != 4'd0) begin
        failures++;
        $display("FAIL shift %0d slipped without align_en", shift);
      end
    end

    align_en = 1'b1;
    cycles = 0;
    while (!aligned && cycles < 200) begin
      drive(shift);
      cycles++;
    end
    if (!aligned) begin
      failures++;
      $display("FAIL shift %0d not aligned after %0d lane cycles", shift, cycles);
      return;
    end

    // two frames of words, in frame order with the marker word last
    checked = 0;
    previous = '0;
    while (checked < 16) begin
      drive(shift);
      if (word_valid) begin
        int index;
        index = -1;
        for (int w = 0; w < 8; w++) if (word == expected[16 * w +: 16]) index = w;
        if (index < 0) begin
          failures++;
          $display("FAIL shift %0d word %h is not a frame word", shift, word);
        end else if (checked > 0 && previous != expected[16 * ((index + 7) % 8) +: 16]) begin
          failures++;
          $display("FAIL shift %0d word %0d out of order", shift, index);
        end
        if (word_odd !== 1'(shift % 2)) begin
          failures++;
          $display("FAIL shift %0d word_odd %b", shift, word_odd);
        end
        previous = word;
        checked++;
      end
      if (!aligned) begin
        failures++;
        $display("FAIL shift %0d lost alignment", shift);
      end
    end
  endtask

  initial begin
    expected = frame();
    for (int shift = 0; shift < 16; shift++) run(shift);
    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
