`timescale 1ps/1fs
// TX logic: register reset values and read-back, driver codes by distance mode, the frame on every
// lane through the 16:8 gearbox, and the change to mission words and back at frame starts.
// With DIVIDED the word clock is made from ck_tx by a flop, as a clock divider would make it.
module tb_gelic_tx;
  localparam int LANES = 8;
  localparam int BITS = 8192;

  logic                   ck_tx = 1'b0, word_clk = 1'b0, rst_n = 1'b0;
  logic                   reg_write = 1'b0;
  logic [7:0]             reg_addr = '0;
  logic [15:0]            reg_wdata = '0, reg_rdata;
  logic [LANES-1:0][15:0] tx_word;
  logic [LANES-1:0][7:0]  ser_bits;
  logic [7:0]             clock_bits;
  logic [3:0]             drive_current;
  logic [1:0]             drive_width;
  int                     failures = 0;

  gelic_tx #(.LANES(LANES)) dut (.*);

  always #400 ck_tx = ~ck_tx;
`ifdef DIVIDED
  always @(posedge ck_tx) word_clk <= ~word_clk;
`else
  always #800 word_clk = ~word_clk;
`endif

  for (genvar lane = 0; lane < LANES; lane++) begin : payload
    assign tx_word[lane] = 16'hc3a5 + 16'(lane);
  end

  // serial streams
  logic [BITS-1:0] streams [LANES];
  int              sent = 0;

  always @(posedge ck_tx) begin
    #1;
    if (sent + 8 <= BITS) begin
      for (int lane = 0; lane < LANES; lane++) begin
        logic [7:0] group;
        group = ser_bits[lane];
        for (int i = 0; i < 8; i++) streams[lane][sent + i] = group[i];
      end
      sent += 8;
    end
    if (clock_bits !== 8'h55) begin
      failures++;
      $display("FAIL clock lane sends %b", clock_bits);
    end
  end

  // register bus
  task automatic write(input logic [7:0] address, input logic [15:0] data);
    @(negedge word_clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge word_clk);
    reg_write = 1'b0;
  endtask

  task automatic expect_read(input logic [7:0] address, input logic [15:0] value, input string what);
    @(negedge word_clk);
    reg_addr = address;
    #1;
    if (reg_rdata !== value) begin
      failures++;
      $display("FAIL %s reads %h, not %h", what, reg_rdata, value);
    end
  endtask

  // reference frame, bit 0 first
  function automatic logic [127:0] frame(input int tap);
    logic [133:0] b;
    b[6:0] = 7'h7f;
    for (int n = 7; n < 134; n++) b[n] = b[n - tap] ^ b[n - 7];
    frame = {1'b1, b[133:7]};
  endfunction

  // walk a lane's stream word by word: frames, then mission words, then frames again
  task automatic check_lane(input int lane);
    logic [127:0] expected;
    logic [15:0]  word, mission_word;
    int           start, index, phase, frames_before, missions, frames_after;

    expected     = frame(lane % 2 ? 1 : 6);
    mission_word = 16'hc3a5 + 16'(lane);
    // the first frame starts 120 bits before the first marker
    start = -1;
    for (int n = 120; n + 8 < sent && start < 0; n++)
      if (streams[lane][n +: 8] == 8'hff) start = n - 120;
    index = 0;
    phase = 0;
    frames_before = 0;
    missions = 0;
    frames_after = 0;
    for (int n = start; n + 16 <= sent; n += 16) begin
      word = streams[lane][n +: 16];
      if (word == expected[16 * index +: 16]) begin
        if (phase == 1) begin
          if (index != 0) begin
            failures++;
            $display("FAIL lane %0d returns to the frame at word %0d", lane, index);
          end
          phase = 2;
        end
        if (index == 7) begin
          if (phase == 0) frames_before++;
          else frames_after++;
        end
        index = (index + 1) % 8;
      end else if (word == mission_word && phase < 2) begin
        if (phase == 0 && index != 0) begin
          failures++;
          $display("FAIL lane %0d leaves the frame at word %0d", lane, index);
        end
        phase = 1;
        missions++;
      end else begin
        failures++;
        $display("FAIL lane %0d word %h at bit %0d is neither frame nor mission", lane, word, n);
        return;
      end
    end
    if (frames_before < 4 || missions < 8 || frames_after < 4) begin
      failures++;
      $display("FAIL lane %0d: %0d frames, %0d mission words, %0d frames", lane, frames_before, missions, frames_after);
    end
  endtask

  initial begin
    repeat (3) @(negedge word_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge word_clk);

    // reset values
    expect_read(8'h00, 16'h0000, "CTRL");
    expect_read(8'h01, 16'h001f, "DRIVE_LONG");
    expect_read(8'h02, 16'h0017, "DRIVE_SHORT");
    expect_read(8'h03, 16'h0000, "unused address");
    if (drive_current !== 4'd15 || drive_width !== 2'd1) begin
      failures++;
      $display("FAIL long drive codes %0d/%0d after reset", drive_current, drive_width);
    end

    // read-back and distance mode
    write(8'h02, 16'hffe5);
    expect_read(8'h02, 16'h0025, "DRIVE_SHORT after a write");
    write(8'h00, 16'h0002);
    expect_read(8'h00, 16'h0002, "CTRL short stack");
    repeat (2) @(negedge word_clk);
    if (drive_current !== 4'd5 || drive_width !== 2'd2) begin
      failures++;
      $display("FAIL short drive codes %0d/%0d", drive_current, drive_width);
    end
    write(8'h01, 16'h0039);
    write(8'h00, 16'h0000);
    repeat (2) @(negedge word_clk);
    if (drive_current !== 4'd9 || drive_width !== 2'd3) begin
      failures++;
      $display("FAIL long drive codes %0d/%0d after a write", drive_current, drive_width);
    end

    // frames, then mission words mid-frame, then frames again
    repeat (45) @(negedge word_clk);
    write(8'h00, 16'h0001);
    repeat (43) @(negedge word_clk);
    write(8'h00, 16'h0000);
    wait (sent + 8 > BITS);
    for (int lane = 0; lane < LANES; lane++) check_lane(lane);

    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
