`timescale 1ps/1fs
// Peak search of eight lanes against behavioural pulse heights
module tb_peak_search;
  localparam int LANES = 8;
  localparam int SEARCH_CYCLES = 8750;

  logic ref_clk = 0;
  logic rst_n = 1;
  always #800 ref_clk = !ref_clk;

  integer failures = 0;
  integer cycle = 0;
  always @(posedge ref_clk) cycle <= cycle + 1;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %s", message);
  endtask

  // lane registers as rx_regs holds them
  logic [LANES-1:0][6:0] delay;
  logic [LANES-1:0][3:0] skew;
  logic [LANES-1:0][5:0] trim_even, trim_odd, height;
  logic [LANES-1:0]      enable = '0, start = '0, margin_start = '0;
  logic [LANES-1:0]      busy, locked, write, height_write, clipped, dwell_start, dwell_done;
  logic [LANES-1:0]      dwell_req = '0, ack_seen = '0, dwell_ack;
  logic [LANES-1:0][6:0] delay_code;
  logic [LANES-1:0][3:0] skew_code;
  logic [LANES-1:0][5:0] trim_even_code, trim_odd_code, height_code;
  logic [LANES-1:0][7:0] errors_even, errors_odd;
  logic [LANES-1:0][5:0] ones_even, ones_odd;
  logic [LANES-1:0]      marker_seen, frame_good, aligned;
  integer                trim_low [LANES], trim_high [LANES], locked_at [LANES];
  logic [LANES-1:0][15:0] hunted;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    peak_search dut (
      .ref_clk, .rst_n,
      .enable (enable[lane]), .start (start[lane]), .margin_start (margin_start[lane]),
      .busy (busy[lane]), .locked (locked[lane]),
      .delay_now (delay[lane]), .skew_now (skew[lane]), .trim_even_now (trim_even[lane]),
      .trim_odd_now (trim_odd[lane]), .height_now (height[lane]),
      .write (write[lane]), .delay_code (delay_code[lane]), .skew_code (skew_code[lane]),
      .trim_even (trim_even_code[lane]), .trim_odd (trim_odd_code[lane]),
      .height_write (height_write[lane]), .height (height_code[lane]), .height_clipped (clipped[lane]),
      .dwell_start (dwell_start[lane]), .dwell_done (dwell_done[lane]),
      .errors_even (errors_even[lane]), .errors_odd (errors_odd[lane]),
      .marker_seen (marker_seen[lane]), .frame_good (frame_good[lane])
    );

    lane_stub stub (
      .ref_clk, .clock_alive (1'b1),
      .delay (delay[lane]), .skew (skew[lane]), .trim_even (trim_even[lane]), .trim_odd (trim_odd[lane]),
      .cal_mute (1'b0), .dwell_req (dwell_req[lane]), .dwell_count (1'b0), .dwell_ack (dwell_ack[lane]),
      .ones_even (ones_even[lane]), .ones_odd (ones_odd[lane]),
      .errors_even (errors_even[lane]), .errors_odd (errors_odd[lane]),
      .marker_seen (marker_seen[lane]), .frame_good (frame_good[lane]),
      .align_en (1'b0), .aligned (aligned[lane])
    );

    always @(posedge ref_clk) begin
      ack_seen[lane] <= dwell_ack[lane];
      if (dwell_start[lane]) dwell_req[lane] <= !dwell_req[lane];
      if (write[lane]) begin
        delay[lane]     <= delay_code[lane];
        skew[lane]      <= skew_code[lane];
        trim_even[lane] <= trim_even_code[lane];
        trim_odd[lane]  <= trim_odd_code[lane];
        if ($signed(trim_even_code[lane]) < trim_low[lane]) trim_low[lane] = $signed(trim_even_code[lane]);
        if ($signed(trim_even_code[lane]) > trim_high[lane]) trim_high[lane] = $signed(trim_even_code[lane]);
        if (trim_even_code[lane] == 6'b100000 || trim_odd_code[lane] == 6'b100000)
          fail($sformatf("lane %0d: trim code -32 written", lane));
        if (!locked[lane] && delay_code[lane][2:0] == 3'd0) hunted[lane][delay_code[lane][6:3]] <= 1'b1;
      end
      if (height_write[lane]) height[lane] <= height_code[lane];
      if (locked[lane] && locked_at[lane] < 0) locked_at[lane] = cycle;
    end
    assign dwell_done[lane] = dwell_ack[lane] ^ ack_seen[lane];
  end

  task automatic setup_lane(input integer lane, input integer calibrated, input integer calibrated_odd,
                            input integer peak, input integer top, input integer slope, input integer skew_peak);
    delay[lane] = 7'd64;
    skew[lane] = 4'd0;
    height[lane] = 6'd0;
    trim_even[lane] = 6'(calibrated);
    trim_odd[lane] = 6'(calibrated_odd);
    trim_low[lane] = 99;
    trim_high[lane] = -99;
    locked_at[lane] = -1;
    hunted[lane] = '0;
    case (lane)
      0: begin lanes[0].stub.offset_even = 10 * calibrated; lanes[0].stub.offset_odd = 10 * calibrated_odd;
               lanes[0].stub.peak = peak; lanes[0].stub.height = top; lanes[0].stub.slope = slope;
               lanes[0].stub.skew_peak = skew_peak; lanes[0].stub.second_peak = -1000; lanes[0].stub.frame_on = 1; end
      1: begin lanes[1].stub.offset_even = 10 * calibrated; lanes[1].stub.offset_odd = 10 * calibrated_odd;
               lanes[1].stub.peak = peak; lanes[1].stub.height = top; lanes[1].stub.slope = slope;
               lanes[1].stub.skew_peak = skew_peak; lanes[1].stub.second_peak = -1000; lanes[1].stub.frame_on = 1; end
      2: begin lanes[2].stub.offset_even = 10 * calibrated; lanes[2].stub.offset_odd = 10 * calibrated_odd;
               lanes[2].stub.peak = peak; lanes[2].stub.height = top; lanes[2].stub.slope = slope;
               lanes[2].stub.skew_peak = skew_peak; lanes[2].stub.second_peak = -1000; lanes[2].stub.frame_on = 1; end
      3: begin lanes[3].stub.offset_even = 10 * calibrated; lanes[3].stub.offset_odd = 10 * calibrated_odd;
               lanes[3].stub.peak = peak; lanes[3].stub.height = top; lanes[3].stub.slope = slope;
               lanes[3].stub.skew_peak = skew_peak; lanes[3].stub.second_peak = -1000; lanes[3].stub.frame_on = 1; end
      4: begin lanes[4].stub.offset_even = 10 * calibrated; lanes[4].stub.offset_odd = 10 * calibrated_odd;
               lanes[4].stub.peak = peak; lanes[4].stub.height = top; lanes[4].stub.slope = slope;
               lanes[4].stub.skew_peak = skew_peak; lanes[4].stub.second_peak = -1000; lanes[4].stub.frame_on = 1; end
      5: begin lanes[5].stub.offset_even = 10 * calibrated; lanes[5].stub.offset_odd = 10 * calibrated_odd;
               lanes[5].stub.peak = peak; lanes[5].stub.height = top; lanes[5].stub.slope = slope;
               lanes[5].stub.skew_peak = skew_peak; lanes[5].stub.second_peak = -1000; lanes[5].stub.frame_on = 1; end
      6: begin lanes[6].stub.offset_even = 10 * calibrated; lanes[6].stub.offset_odd = 10 * calibrated_odd;
               lanes[6].stub.peak = peak; lanes[6].stub.height = top; lanes[6].stub.slope = slope;
               lanes[6].stub.skew_peak = skew_peak; lanes[6].stub.second_peak = -1000; lanes[6].stub.frame_on = 1; end
      default: begin lanes[7].stub.offset_even = 10 * calibrated; lanes[7].stub.offset_odd = 10 * calibrated_odd;
               lanes[7].stub.peak = peak; lanes[7].stub.height = top; lanes[7].stub.slope = slope;
               lanes[7].stub.skew_peak = skew_peak; lanes[7].stub.second_peak = -1000; lanes[7].stub.frame_on = 1; end
    endcase
  endtask

  task automatic run_search(input logic [LANES-1:0] lanes_on, input integer limit);
    integer started;
    enable = lanes_on;
    @(posedge ref_clk);
    start <= lanes_on;
    @(posedge ref_clk);
    start <= '0;
    started = cycle;
    while ((locked & lanes_on) != lanes_on && cycle - started < limit) @(posedge ref_clk);
    repeat (limit - (cycle - started)) begin
      if ((locked & lanes_on) == lanes_on) break;
      @(posedge ref_clk);
    end
  endtask

  task automatic check_lane(input integer lane, input integer peak, input integer tolerance, input integer top,
                            input integer skew_peak, input integer calibrated, input integer calibrated_odd,
                            input integer started);
    if (!locked[lane]) begin
      fail($sformatf("lane %0d: no lock", lane));
      return;
    end
    if ($signed({1'b0, delay[lane]}) - peak > tolerance || peak - $signed({1'b0, delay[lane]}) > tolerance)
      fail($sformatf("lane %0d: delay %0d, peak at %0d", lane, delay[lane], peak));
    if (top > 310) begin
      if (!clipped[lane] || height[lane] != 6'd31)
        fail($sformatf("lane %0d: height %0d clipped %0d for a peak of %0d tenths", lane, height[lane], clipped[lane], top));
    end else if (clipped[lane] || 10 * height[lane] > top || top - 10 * height[lane] > 10)
      fail($sformatf("lane %0d: height %0d clipped %0d for a peak of %0d tenths", lane, height[lane], clipped[lane], top));
    // a clipped odd height has no best skew
    if (top <= 310 && $signed(skew[lane]) != skew_peak)
      fail($sformatf("lane %0d: skew %0d, best %0d", lane, $signed(skew[lane]), skew_peak));
    if ($signed(trim_even[lane]) != calibrated || $signed(trim_odd[lane]) != calibrated_odd)
      fail($sformatf("lane %0d: trims %0d %0d left off calibration", lane, $signed(trim_even[lane]), $signed(trim_odd[lane])));
    $display("lane %0d: calibrated %0d, probes %0d to %0d, delay %0d, height %0d%s, skew %0d, %0d ns",
             lane, calibrated, trim_low[lane], trim_high[lane], delay[lane], height[lane],
             clipped[lane] ? " clipped" : "", $signed(skew[lane]), (locked_at[lane] - started) * 16 / 10);
  endtask

  task automatic check_side(input integer lane, input integer calibrated);
    // probes go up from a code at or below zero and down from a positive one
    if (calibrated <= 0 ? (trim_low[lane] != calibrated || trim_high[lane] < calibrated + 16)
                        : (trim_high[lane] != calibrated || trim_low[lane] > calibrated - 16))
      fail($sformatf("lane %0d: calibrated %0d probed from %0d to %0d", lane, calibrated, trim_low[lane], trim_high[lane]));
  endtask

  integer calibrated [7] = '{0, 16, -16, 25, -25, 31, -31};
  integer calibrated_odd [8] = '{3, -7, 12, 0, -20, 30, -31, 5};
  integer peaks [8] = '{40, 70, 55, 24, 100, 64, 33, 50};
  integer tops [8] = '{200, 185, 223, 150, 280, 247, 171, 450};
  integer skews [8] = '{-5, 3, 0, 7, -8, 1, -2, 4};
  integer started;

  initial begin
    #1 rst_n = 0;
    // calibrated codes across the trim range; lane 7 clips
    for (int lane = 0; lane < 7; lane++)
      setup_lane(lane, calibrated[lane], calibrated_odd[lane], peaks[lane], tops[lane], 20, skews[lane]);
    setup_lane(7, 0, calibrated_odd[7], peaks[7], tops[7], 20, skews[7]);
    repeat (3) @(posedge ref_clk);
    rst_n = 1;
    repeat (3) @(posedge ref_clk);
    started = cycle;
    run_search('1, SEARCH_CYCLES);
    for (int lane = 0; lane < 8; lane++) begin
      check_lane(lane, peaks[lane], 0, tops[lane], skews[lane], lane < 7 ? calibrated[lane] : 0,
                 calibrated_odd[lane], started);
      check_side(lane, lane < 7 ? calibrated[lane] : 0);
    end

    // default code between the lobes, lobes a UI apart, no frame, a late frame and a clipped plateau
    rst_n = 0;
    enable = '0;
    for (int lane = 0; lane < 8; lane++) setup_lane(lane, 0, 0, 64, 200, 20, 0);
    setup_lane(0, 2, -3, 20, 200, 25, 2);
    setup_lane(1, -4, 0, 10, 200, 20, -1);
    lanes[1].stub.second_peak = 110;
    setup_lane(2, 0, 0, 60, 200, 20, 0);
    lanes[2].stub.frame_on = 0;
    setup_lane(3, 0, 0, 75, 210, 20, 0);
    lanes[3].stub.frame_on = 0;
    setup_lane(4, -6, 6, 90, 450, 20, 0);
    setup_lane(5, 9, 0, 118, 200, 20, 0);
    lanes[5].stub.second_peak = 18;
    // the odd slicer misses the marker at skew 0
    setup_lane(6, 3, -2, 50, 200, 20, 6);
    lanes[6].stub.skew_slope = 40;
    // a plateau from 52 to 66 across the sweep's first code
    setup_lane(7, 0, 0, 59, 450, 20, 0);
    repeat (3) @(posedge ref_clk);
    rst_n = 1;
    repeat (3) @(posedge ref_clk);
    started = cycle;
    fork
      run_search('1, SEARCH_CYCLES);
      begin
        repeat (1875) @(posedge ref_clk);
        lanes[3].stub.frame_on = 1;
      end
    join
    check_lane(0, 20, 0, 200, 2, 2, -3, started);
    check_lane(1, 110, 0, 200, -1, -4, 0, started);
    check_lane(3, 75, 0, 210, 0, 0, 0, started);
    check_lane(4, 90, 0, 450, 0, -6, 6, started);
    check_lane(5, 18, 0, 200, 0, 9, 0, started);
    check_lane(6, 50, 0, 200, 6, 3, -2, started);
    check_lane(7, 59, 0, 450, 0, 0, 0, started);
    if (locked[2] || !busy[2]) fail("lane 2: locked or stopped without a frame");
    if (hunted[2] != '1) fail($sformatf("lane 2: hunt visited %b of the sixteen codes", hunted[2]));
    if (lanes[2].stub.dwells < 100) fail($sformatf("lane 2: only %0d hunt dwells in 14 us", lanes[2].stub.dwells));
    if (locked_at[3] - started < 1875) fail("lane 3: locked before its frame came");

    // margin check after the peaks moved by one code
    enable[2] = 1'b0;
    lanes[0].stub.peak = 21;
    lanes[1].stub.peak = 9;
    lanes[1].stub.second_peak = 109;
    @(posedge ref_clk);
    margin_start <= 8'b0011_1011;
    @(posedge ref_clk);
    margin_start <= '0;
    @(posedge ref_clk);
    while ((busy & 8'b0011_1011) != 8'd0) @(posedge ref_clk);
    repeat (2) @(posedge ref_clk);
    if (delay[0] != 7'd21) fail($sformatf("margin check: lane 0 at %0d, peak at 21", delay[0]));
    if (delay[1] != 7'd109) fail($sformatf("margin check: lane 1 at %0d, peak at 109", delay[1]));
    if (delay[3] != 7'd75) fail($sformatf("margin check: lane 3 moved to %0d", delay[3]));
    if (delay[4] != 7'd90) fail($sformatf("margin check: clipped lane 4 moved to %0d", delay[4]));
    if ($signed(trim_even[0]) != 2 || $signed(trim_even[4]) != -6) fail("margin check: trims not restored");

    if (failures == 0) $display("PASS");
    else $display("FAILED peak_search: %0d failures", failures);
    $finish;
  end
endmodule
