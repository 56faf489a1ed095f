`timescale 1ps/1fs
// RX registers: reset values, read-back, read-only fields, write-one pulses, training writes winning
// over software, the saturating error counters and unused addresses
module tb_rx_regs;
  import gelic_regmap_pkg::*;

  localparam int LANES = 8;

  logic                  clk = 1'b0, rst_n = 1'b0;
  logic                  reg_write = 1'b0;
  logic [7:0]            reg_addr = '0;
  logic [15:0]           reg_wdata = '0, reg_rdata;
  logic                  train_start, distance_mode, track_enable, margin_check;
  logic                  train_done = 0, training = 0, clock_timeout = 0, lanes_valid = 0, margin_check_done = 0;
  logic [LANES-1:0]      lane_timeout = '0, height_clipped = '0, track_clipped = '0;
  logic [2*LANES-1:0]    cal_fail = '0;
  logic [8:0]            track_k;
  logic [3:0]            seq_state = '0;
  logic [15:0]           ring_count = '0;
  logic [1:0]            hyst_long, hyst_short;
  logic [LANES-1:0][6:0] delay_code, hw_delay = '0;
  logic [LANES-1:0]      hw_we_delay = '0, delay_written;
  logic [LANES-1:0][3:0] skew_code, hw_skew = '0;
  logic [LANES-1:0]      hw_we_skew = '0;
  logic [LANES-1:0][5:0] trim_even, hw_trim_even = '0, trim_odd, hw_trim_odd = '0, height = '0;
  logic [LANES-1:0]      hw_we_trim_even = '0, hw_we_trim_odd = '0;
  logic [LANES-1:0][8:0] errors_add = '0;
  int                    failures = 0;

  rx_regs #(.LANES(LANES)) dut (.*);

  always #800 clk = ~clk;

  function automatic logic [7:0] lane_address(input int lane, input logic [7:0] offset);
    return RX_LANE_BASE + 8'(RX_LANE_STRIDE * lane) + offset;
  endfunction

  task automatic write(input logic [7:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic expect_read(input logic [7:0] address, input logic [15:0] value, input string what);
    reg_addr = address;
    #1;
    if (reg_rdata !== value) begin
      failures++;
      $display("FAIL %s at %h reads %h, not %h", what, address, reg_rdata, value);
    end
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // reset values, from the contract and from the generated package
    expect_read(8'h00, 16'h0004, "CTRL reset");
    expect_read(RX_CTRL_ADDR, RX_CTRL_RESET, "CTRL reset from the package");
    expect_read(8'h06, 16'd252, "TRACK_K reset");
    expect_read(8'h09, 16'h0004, "CLOCK_HYST reset");
    expect_read(RX_CLOCK_HYST_ADDR, RX_CLOCK_HYST_RESET, "CLOCK_HYST reset from the package");
    for (int lane = 0; lane < LANES; lane++) begin
      expect_read(lane_address(lane, 0), 16'd64, "DELAY reset");
      expect_read(lane_address(lane, RX_DELAY_OFFSET), RX_DELAY_RESET, "DELAY reset from the package");
      for (int offset = 1; offset < 8; offset++) expect_read(lane_address(lane, 8'(offset)), 16'h0000, "lane register reset");
    end
    if (distance_mode !== 1'b0 || track_enable !== 1'b1 || track_k !== 9'd252 || delay_code[5] !== 7'd64
        || hyst_long !== 2'd0 || hyst_short !== 2'd1) begin
      failures++;
      $display("FAIL field ports after reset");
    end
    expect_read(8'h4d, 16'h0000, "lane 7 ERRORS");

    // read-only fields
    train_done = 1'b1;
    clock_timeout = 1'b1;
    margin_check_done = 1'b1;
    lane_timeout = 8'h81;
    height_clipped = 8'h42;
    track_clipped = 8'h24;
    cal_fail = 16'hbeef;
    seq_state = 4'd11;
    ring_count = 16'hcafe;
    for (int lane = 0; lane < LANES; lane++) height[lane] = 6'(lane * 7 + 3);
    expect_read(8'h01, 16'h0015, "STATUS");
    expect_read(8'h02, 16'h0081, "LANE_TIMEOUT");
    expect_read(8'h03, 16'h0042, "HEIGHT_CLIPPED");
    expect_read(8'h04, 16'h0024, "TRACK_CLIPPED");
    expect_read(8'h05, 16'hbeef, "CAL_FAIL");
    expect_read(8'h07, 16'h000b, "SEQ_STATE");
    expect_read(8'h08, 16'hcafe, "RING_COUNT");
    for (int lane = 0; lane < LANES; lane++) expect_read(lane_address(lane, 4), 16'(lane * 7 + 3), "HEIGHT");
    write(8'h01, 16'hffff);
    expect_read(8'h01, 16'h0015, "STATUS after a write");

    // unused addresses
    expect_read(8'h0a, 16'h0000, "unused");
    expect_read(8'h0f, 16'h0000, "unused");
    expect_read(8'h50, 16'h0000, "past the last lane");
    expect_read(8'hff, 16'h0000, "unused");
    expect_read(lane_address(3, 6), 16'h0000, "unused lane offset");

    // read-back
    write(8'h00, 16'hfff2);
    expect_read(8'h00, 16'h0002, "CTRL");
    if (distance_mode !== 1'b1 || track_enable !== 1'b0) begin
      failures++;
      $display("FAIL CTRL fields %b %b", distance_mode, track_enable);
    end
    write(8'h06, 16'hffff);
    expect_read(8'h06, 16'h01ff, "TRACK_K");
    write(8'h09, 16'hfff6);
    expect_read(8'h09, 16'h0006, "CLOCK_HYST");
    if (hyst_long !== 2'd2 || hyst_short !== 2'd1) begin
      failures++;
      $display("FAIL CLOCK_HYST fields %d %d", hyst_long, hyst_short);
    end
    for (int lane = 0; lane < LANES; lane++) begin
      write(lane_address(lane, 0), 16'hff80 | 16'(lane + 10));
      write(lane_address(lane, 1), 16'hfff0 | 16'(lane));
      write(lane_address(lane, 2), 16'hffc0 | 16'(lane + 20));
      write(lane_address(lane, 3), 16'hffc0 | 16'(63 - lane));
    end
    for (int lane = 0; lane < LANES; lane++) begin
      expect_read(lane_address(lane, 0), 16'(lane + 10), "DELAY");
      expect_read(lane_address(lane, 1), 16'(lane), "SKEW");
      expect_read(lane_address(lane, 2), 16'(lane + 20), "TRIM_EVEN");
      expect_read(lane_address(lane, 3), 16'(63 - lane), "TRIM_ODD");
      if (delay_code[lane] !== 7'(lane + 10) || skew_code[lane] !== 4'(lane)
          || trim_even[lane] !== 6'(lane + 20) || trim_odd[lane] !== 6'(63 - lane)) begin
        failures++;
        $display("FAIL lane %0d field ports", lane);
      end
    end

    // write-one pulses last one cycle and read as zero
    begin
      int starts, checks, written;
      starts = 0;
      checks = 0;
      written = 0;
      fork
        write(8'h00, 16'h0009);
        repeat (6) begin
          @(posedge clk);
          #1;
          starts += train_start;
          checks += margin_check;
        end
      join
      if (starts != 1 || checks != 1) begin
        failures++;
        $display("FAIL pulses: train_start %0d cycles, margin_check %0d cycles", starts, checks);
      end
      expect_read(8'h00, 16'h0000, "CTRL after the pulses");
      write(8'h00, 16'h0004);

      // a software DELAY write pulses delay_written once
      fork
        write(lane_address(6, 0), 16'd33);
        repeat (4) begin
          @(posedge clk);
          #1;
          written += delay_written[6];
          if (delay_written & ~8'h40) begin
            failures++;
            $display("FAIL delay_written %b", delay_written);
          end
        end
      join
      if (written != 1) begin
        failures++;
        $display("FAIL delay_written for %0d cycles", written);
      end
    end

    // training writes win over software in the same cycle
    @(negedge clk);
    reg_write = 1'b1;
    reg_addr = lane_address(3, 0);
    reg_wdata = 16'd5;
    hw_we_delay[3] = 1'b1;
    hw_delay[3] = 7'd99;
    hw_we_trim_odd[1] = 1'b1;
    hw_trim_odd[1] = 6'h2a;
    @(negedge clk);
    reg_write = 1'b0;
    hw_we_delay = '0;
    reg_addr = lane_address(1, 3);
    reg_wdata = 16'd7;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
    hw_we_trim_odd = '0;
    expect_read(lane_address(3, 0), 16'd99, "DELAY after a training write in the same cycle");
    expect_read(lane_address(1, 3), 16'h002a, "TRIM_ODD after a training write in the same cycle");
    hw_we_skew[4] = 1'b1;
    hw_skew[4] = 4'hc;
    hw_we_trim_even[4] = 1'b1;
    hw_trim_even[4] = 6'h31;
    @(negedge clk);
    hw_we_skew = '0;
    hw_we_trim_even = '0;
    expect_read(lane_address(4, 1), 16'h000c, "SKEW after a training write");
    expect_read(lane_address(4, 2), 16'h0031, "TRIM_EVEN after a training write");

    // error counters: add, saturate, clear, and an add wins over a clear
    @(negedge clk);
    errors_add[2] = 9'd300;
    errors_add[7] = 9'd1;
    @(negedge clk);
    errors_add = '0;
    expect_read(lane_address(2, 5), 16'd300, "ERRORS after an add");
    expect_read(8'h4d, 16'd1, "lane 7 ERRORS");
    errors_add[2] = 9'd511;
    repeat (130) @(negedge clk);
    errors_add = '0;
    expect_read(lane_address(2, 5), 16'hffff, "ERRORS saturated");
    write(lane_address(2, 5), 16'h1234);
    expect_read(lane_address(2, 5), 16'h0000, "ERRORS cleared");
    write(lane_address(7, 5), 16'h0000);
    @(negedge clk);
    errors_add[2] = 9'd10;
    @(negedge clk);
    errors_add[2] = 9'd20;
    reg_write = 1'b1;
    reg_addr = lane_address(2, 5);
    @(negedge clk);
    reg_write = 1'b0;
    errors_add = '0;
    expect_read(lane_address(2, 5), 16'd30, "ERRORS with an add and a clear in the same cycle");
    expect_read(8'h4d, 16'd0, "lane 7 ERRORS cleared");

    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
