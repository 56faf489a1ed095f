`timescale 1ps/1fs
// Lane FIFO: a counting word stream written every second cycle of a 1.25 GHz clock must come out
// whole and in order on read clocks at other phases, and on a read clock 3 % fast with no relation to
// the write clock. At the same rate the read side must never stall once started. After a burst at
// twice the rate overflows it by three words, the read side must skip ahead and then run on without a gap.
module tb_lane_fifo;
  localparam int WORDS = 400;

  logic        write_clk = 1'b0, read_clk = 1'b0, rst_n = 1'b0;
  logic        write_en = 1'b0, read_valid;
  logic [16:0] write_data = '0, read_data;
  int          failures = 0;
  int          read_period = 1600, read_phase = 0;
  logic        read_run = 1'b0;

  lane_fifo #(.WIDTH(17)) dut (
    .write_clk(write_clk), .write_rst_n(rst_n), .write_en(write_en), .write_data(write_data),
    .read_clk(read_clk), .read_rst_n(rst_n), .read_valid(read_valid), .read_data(read_data)
  );

  always #400 write_clk = ~write_clk;

  initial forever begin
    wait (read_run);
    #(read_phase);
    while (read_run) begin
      read_clk = 1'b1;
      #(read_period / 2);
      read_clk = 1'b0;
      #(read_period - read_period / 2);
    end
  end

  // writer: one word every second write clock
  int written;
  bit burst;

  always @(posedge write_clk) begin
    #1;
    if (rst_n && (!write_en || (burst && written >= 100 && written < 106)) && written < WORDS) begin
      write_en   = 1'b1;
      write_data = 17'(written);
      written++;
    end else begin
      write_en = 1'b0;
    end
  end

  // reader
  int   received, stalls, skipped, last;
  logic started;

  always @(posedge read_clk) begin
    #1;
    if (read_valid) begin
      if (burst && int'(read_data) > last + 1 && last >= 96 && int'(read_data) < 140) begin
        skipped += int'(read_data) - last - 1;
      end else if (int'(read_data) != last + 1) begin
        failures++;
        if (failures < 10) $display("FAIL period %0d phase %0d read %0d after %0d", read_period, read_phase, read_data, last);
      end
      last = int'(read_data);
      received++;
      started = 1'b1;
    end else if (started && last + 1 < written) begin
      stalls++;
    end
  end

  task automatic run(input int period, input int phase, input bit may_stall, input bit overflow = 1'b0);
    burst = overflow;
    skipped = 0;
    last = -1;
    rst_n = 1'b0;
    read_run = 1'b0;
    written = 0;
    received = 0;
    stalls = 0;
    started = 1'b0;
    #5000;
    read_period = period;
    read_phase = phase;
    read_run = 1'b1;
    #3000;
    @(negedge write_clk);
    rst_n = 1'b1;
    wait (written == WORDS);
    #20000;
    if (overflow && (skipped < 1 || skipped > 6)) begin
      failures++;
      $display("FAIL period %0d phase %0d: %0d words skipped after the overflow", period, phase, skipped);
    end
    if (received + skipped != WORDS || last != WORDS - 1) begin
      failures++;
      $display("FAIL period %0d phase %0d: %0d of %0d words", period, phase, received, WORDS);
    end
    if (!may_stall && stalls != 0) begin
      failures++;
      $display("FAIL period %0d phase %0d: read stalled %0d times at the same rate", period, phase, stalls);
    end
  endtask

  initial begin
    for (int phase = 0; phase < 1600; phase += 170) run(1600, phase, 1'b0);
    run(1553, 37, 1'b1);
    run(1553, 811, 1'b1);
    run(1600, 300, 1'b1, 1'b1);
    run(1600, 1100, 1'b1, 1'b1);
    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
