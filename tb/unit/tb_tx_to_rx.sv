`timescale 1ps/1fs
// TX logic into receive lanes over an ideal channel that delays the bits by three UI: each lane's own
// checker passes the frame, the other polynomial's checker fails it, and after word alignment on the
// frame the mission words arrive whole and in order.
module tb_tx_to_rx;
  localparam int LANES = 2;

  logic                   ck_tx = 1'b0, word_tx = 1'b0, word_rx = 1'b0, ref_clk = 1'b0, rst_n = 1'b0;
  logic                   reg_write = 1'b0;
  logic [7:0]             reg_addr = '0;
  logic [15:0]            reg_wdata = '0, reg_rdata;
  logic [LANES-1:0][15:0] tx_word;
  logic [LANES-1:0][7:0]  ser_bits;
  logic [7:0]             clock_bits;
  logic [3:0]             drive_current;
  logic [1:0]             drive_width;
  int                     failures = 0;

  gelic_tx #(.LANES(LANES)) tx (
    .word_clk(word_tx), .ck_tx(ck_tx), .rst_n(rst_n), .reg_write(reg_write), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .tx_word(tx_word), .ser_bits(ser_bits),
    .clock_bits(clock_bits), .drive_current(drive_current), .drive_width(drive_width)
  );

  always #400 ck_tx = ~ck_tx;
  always #800 word_tx = ~word_tx;
  initial begin
    #1130;
    forever #800 word_rx = ~word_rx;
  end
  always #803 ref_clk = ~ref_clk;

  // mission payload counts words
  logic [15:0] count = '0;

  always @(posedge word_tx) begin
    count <= count + 1'b1;
    for (int lane = 0; lane < LANES; lane++) tx_word[lane] <= {count[11:0], 4'(lane)};
  end

  // channel: three bits of delay; the lane clock is ck_tx, 250 ps late
  logic                  lane_clk;
  logic [LANES-1:0][7:0] previous, slicer_bits;

  assign #250 lane_clk = ck_tx;

  always @(posedge ck_tx) begin
    #300;
    for (int lane = 0; lane < LANES; lane++) begin
      logic [15:0] pair;
      pair = {ser_bits[lane], previous[lane]};
      slicer_bits[lane] = pair[12:5];
      previous[lane] = ser_bits[lane];
    end
  end

  // receive lanes: 0 and 1 with their own polynomials, 2 and 3 with the other one
  localparam int RECEIVERS = 4;

  logic [RECEIVERS-1:0]       dwell_req = '0, dwell_count = '0, align_en = '0;
  logic [RECEIVERS-1:0]       dwell_ack, marker_seen, frame_good, aligned, word_marker;
  logic [RECEIVERS-1:0][5:0]  ones_even, ones_odd;
  logic [RECEIVERS-1:0][7:0]  errors_even, errors_odd;
  logic [RECEIVERS-1:0][15:0] word;

  for (genvar index = 0; index < RECEIVERS; index++) begin : receivers
    lane_rx receive (
      .lane_clk(lane_clk), .slicer_bits(slicer_bits[index % 2]), .word_clk(word_rx), .ref_clk(ref_clk),
      .rst_n(rst_n), .reciprocal(1'((index % 2) ^ (index / 2))), .dwell_req(dwell_req[index]),
      .dwell_count(dwell_count[index]), .dwell_ack(dwell_ack[index]), .ones_even(ones_even[index]),
      .ones_odd(ones_odd[index]), .errors_even(errors_even[index]), .errors_odd(errors_odd[index]),
      .marker_seen(marker_seen[index]), .frame_good(frame_good[index]), .align_en(align_en[index]),
      .aligned(aligned[index]), .word(word[index]), .word_marker(word_marker[index])
    );
  end

  task automatic write(input logic [7:0] address, input logic [15:0] data);
    @(negedge word_tx);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge word_tx);
    reg_write = 1'b0;
  endtask

  initial begin
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (40) @(negedge ref_clk);

    // check dwells on all four receivers at once
    begin
      logic [RECEIVERS-1:0] last;
      int cycles;
      last = dwell_ack;
      dwell_req = ~dwell_req;
      cycles = 0;
      while (dwell_ack != ~last && cycles < 200) begin
        @(negedge ref_clk);
        cycles++;
      end
      if (dwell_ack != ~last) begin
        failures++;
        $display("FAIL dwells not answered: %b", dwell_ack ^ last);
      end
      for (int index = 0; index < RECEIVERS; index++) begin
        $display("receiver %0d: good %b, marker %b, errors %0d/%0d", index, frame_good[index],
                 marker_seen[index], errors_even[index], errors_odd[index]);
        if (frame_good[index] !== (index < 2) || !marker_seen[index]) begin
          failures++;
          $display("FAIL receiver %0d", index);
        end
      end
    end

    // align on the frame, then mission words
    align_en = 4'b0011;
    begin
      int cycles;
      cycles = 0;
      while (aligned[1:0] != 2'b11 && cycles < 400) begin
        @(negedge ref_clk);
        cycles++;
      end
      if (aligned[1:0] != 2'b11) begin
        failures++;
        $display("FAIL not aligned: %b", aligned);
      end
    end
    align_en = '0;
    write(8'h00, 16'h0001);
    repeat (60) @(negedge word_rx);
    for (int lane = 0; lane < LANES; lane++) begin
      logic [15:0] last_word, now;
      last_word = word[lane];
      repeat (40) begin
        @(posedge word_rx);
        #1;
        now = word[lane];
        if (now[3:0] !== 4'(lane) || now[15:4] !== last_word[15:4] + 12'd1) begin
          failures++;
          $display("FAIL lane %0d mission word %h after %h", lane, now, last_word);
        end
        last_word = now;
      end
    end

    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
