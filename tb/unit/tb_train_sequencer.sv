`timescale 1ps/1fs
// Training sequencer with behavioural lanes: a whole training, a lane without its marker, a dead word
// clock, a margin check and a change of distance mode
module tb_train_sequencer;
  localparam int LANES = 8;

  logic ref_clk = 0, word_clk = 0, ring_clk = 0;
  logic rst_n = 1;
  logic word_alive = 1;
  always #800 ref_clk = !ref_clk;
  always #803 if (word_alive) word_clk = !word_clk;
  always #550 ring_clk = !ring_clk;

  integer failures = 0;
  integer cycle = 0;
  always @(posedge ref_clk) cycle <= cycle + 1;
  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %s", message);
  endtask

  logic train_start = 0, margin_check = 0, distance_mode = 0, track_enable = 1;
  logic [8:0] track_k = 9'd252;

  // lane registers as rx_regs holds them
  logic [LANES-1:0][6:0] delay, hw_delay;
  logic [LANES-1:0][3:0] skew, hw_skew;
  logic [LANES-1:0][5:0] trim_even, trim_odd, height, hw_trim_even, hw_trim_odd, hw_height;
  logic [LANES-1:0]      delay_we, skew_we, trim_we, height_we, delay_written = '0;
  logic [LANES-1:0][8:0] errors_add;

  always @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      for (int lane = 0; lane < LANES; lane++) begin
        delay[lane] <= 7'd64;
        skew[lane] <= '0;
        trim_even[lane] <= '0;
        trim_odd[lane] <= '0;
        height[lane] <= '0;
      end
    end else begin
      for (int lane = 0; lane < LANES; lane++) begin
        if (delay_we[lane]) delay[lane] <= hw_delay[lane];
        if (skew_we[lane]) skew[lane] <= hw_skew[lane];
        if (trim_we[lane]) begin
          trim_even[lane] <= hw_trim_even[lane];
          trim_odd[lane] <= hw_trim_odd[lane];
        end
        if (height_we[lane]) height[lane] <= hw_height[lane];
      end
    end

  logic                  cal_mute, deskew_enable, deskewed = 0;
  logic [LANES-1:0]      dwell_req, dwell_count, dwell_ack, marker_seen, frame_good, align_en, aligned, deskew_mask;
  logic [LANES-1:0][5:0] ones_even, ones_odd;
  logic [LANES-1:0][7:0] errors_even, errors_odd;
  logic                  train_done, training, clock_timeout, lanes_valid, margin_check_done, rx_valid;
  logic [LANES-1:0]      lane_timeout, height_clipped, track_clipped;
  logic [2*LANES-1:0]    cal_fail;
  logic [3:0]            seq_state;
  logic [15:0]           ring_count;

  train_sequencer dut (
    .ref_clk, .rst_n, .word_clk, .ring_clk,
    .train_start, .margin_check, .distance_mode, .track_enable, .track_k,
    .delay_now (delay), .skew_now (skew), .trim_even_now (trim_even), .trim_odd_now (trim_odd),
    .height_now (height), .delay_written,
    .delay_we, .delay_code (hw_delay), .skew_we, .skew_code (hw_skew), .trim_we,
    .trim_even (hw_trim_even), .trim_odd (hw_trim_odd), .height_we, .height (hw_height),
    .cal_mute, .dwell_req, .dwell_count, .dwell_ack, .ones_even, .ones_odd, .errors_even, .errors_odd,
    .marker_seen, .frame_good, .errors_add, .align_en, .aligned, .deskew_enable, .deskew_mask, .deskewed,
    .train_done, .training, .clock_timeout, .lanes_valid, .margin_check_done, .lane_timeout,
    .height_clipped, .track_clipped, .cal_fail, .seq_state, .ring_count, .rx_valid
  );

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    lane_stub stub (
      .ref_clk, .clock_alive (word_alive),
      .delay (delay[lane]), .skew (skew[lane]), .trim_even (trim_even[lane]), .trim_odd (trim_odd[lane]),
      .cal_mute, .dwell_req (dwell_req[lane]), .dwell_count (dwell_count[lane]), .dwell_ack (dwell_ack[lane]),
      .ones_even (ones_even[lane]), .ones_odd (ones_odd[lane]),
      .errors_even (errors_even[lane]), .errors_odd (errors_odd[lane]),
      .marker_seen (marker_seen[lane]), .frame_good (frame_good[lane]),
      .align_en (align_en[lane]), .aligned (aligned[lane])
    );
  end

  // deskew: settles 30 cycles after the enable with every masked lane aligned
  integer deskew_cycles = 0;
  always @(posedge ref_clk) begin
    if (!deskew_enable) deskew_cycles <= 0;
    else if (deskew_cycles < 100) deskew_cycles <= deskew_cycles + 1;
    if (deskew_enable && deskew_cycles == 0) deskewed <= 0;
    else if (deskew_cycles == 30 && (aligned | ~deskew_mask) == '1) deskewed <= 1;
  end

  // watch the sequencer
  logic [15:0] visited;
  integer valid_in_training = 0;
  always @(posedge ref_clk) begin
    visited[seq_state] <= 1'b1;
    if (training && rx_valid) valid_in_training = valid_in_training + 1;
  end

  integer peaks [LANES] = '{40, 52, 61, 70, 45, 58, 66, 49};
  integer offsets [LANES] = '{5, -12, 0, 20, -3, 9, -27, 14};

  // a slicer offset half a code beyond its trim code, so the SAR must end on that code
  function automatic integer half_up(input integer code);
    return code < 0 ? 10 * code - 5 : 10 * code + 5;
  endfunction

  task automatic setup_lanes(input integer shift);
    for (int lane = 0; lane < LANES; lane++) begin
      case (lane)
        0: begin lanes[0].stub.peak = peaks[0] + shift; lanes[0].stub.offset_even = half_up(offsets[0]); lanes[0].stub.offset_odd = half_up(-offsets[0]); lanes[0].stub.frame_on = 1; end
        1: begin lanes[1].stub.peak = peaks[1] + shift; lanes[1].stub.offset_even = half_up(offsets[1]); lanes[1].stub.offset_odd = half_up(-offsets[1]); lanes[1].stub.frame_on = 1; end
        2: begin lanes[2].stub.peak = peaks[2] + shift; lanes[2].stub.offset_even = half_up(offsets[2]); lanes[2].stub.offset_odd = half_up(-offsets[2]); lanes[2].stub.frame_on = 1; end
        3: begin lanes[3].stub.peak = peaks[3] + shift; lanes[3].stub.offset_even = half_up(offsets[3]); lanes[3].stub.offset_odd = half_up(-offsets[3]); lanes[3].stub.frame_on = 1; end
        4: begin lanes[4].stub.peak = peaks[4] + shift; lanes[4].stub.offset_even = half_up(offsets[4]); lanes[4].stub.offset_odd = half_up(-offsets[4]); lanes[4].stub.frame_on = 1; end
        5: begin lanes[5].stub.peak = peaks[5] + shift; lanes[5].stub.offset_even = half_up(offsets[5]); lanes[5].stub.offset_odd = half_up(-offsets[5]); lanes[5].stub.frame_on = 1; end
        6: begin lanes[6].stub.peak = peaks[6] + shift; lanes[6].stub.offset_even = half_up(offsets[6]); lanes[6].stub.offset_odd = half_up(-offsets[6]); lanes[6].stub.frame_on = 1; end
        default: begin lanes[7].stub.peak = peaks[7] + shift; lanes[7].stub.offset_even = half_up(offsets[7]); lanes[7].stub.offset_odd = half_up(-offsets[7]); lanes[7].stub.frame_on = 1; end
      endcase
    end
  endtask

  task automatic set_latency(input integer lane, input integer cycles);
    case (lane)
      0: lanes[0].stub.latency = cycles;
      1: lanes[1].stub.latency = cycles;
      2: lanes[2].stub.latency = cycles;
      3: lanes[3].stub.latency = cycles;
      4: lanes[4].stub.latency = cycles;
      5: lanes[5].stub.latency = cycles;
      6: lanes[6].stub.latency = cycles;
      default: lanes[7].stub.latency = cycles;
    endcase
  endtask

  task automatic reset_all;
    rst_n = 0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1;
    repeat (4) @(posedge ref_clk);
  endtask

  task automatic pulse_start;
    @(posedge ref_clk);
    train_start <= 1;
    @(posedge ref_clk);
    train_start <= 0;
  endtask

  // waits for train_done; returns the training time in ns
  task automatic wait_trained(input integer limit_cycles, output integer ns);
    integer started;
    started = cycle;
    @(posedge ref_clk);
    while (!train_done && cycle - started < limit_cycles) @(posedge ref_clk);
    ns = (cycle - started) * 16 / 10;
    if (!train_done) fail($sformatf("no train_done within %0d ns", ns));
  endtask

  task automatic check_lanes(input string name, input logic [LANES-1:0] dead, input integer shift);
    for (int lane = 0; lane < LANES; lane++) begin
      if (dead[lane]) continue;
      if (delay[lane] != 7'(peaks[lane] + shift)) fail($sformatf("%s: lane %0d at %0d, peak %0d", name, lane, delay[lane], peaks[lane] + shift));
      if ($signed(trim_even[lane]) != offsets[lane] || $signed(trim_odd[lane]) != -offsets[lane])
        fail($sformatf("%s: lane %0d trims %0d %0d, offsets %0d %0d", name, lane, $signed(trim_even[lane]),
                       $signed(trim_odd[lane]), offsets[lane], -offsets[lane]));
    end
  endtask

  integer ns;

  initial begin
    #1 rst_n = 0;
    setup_lanes(0);
    reset_all();

    // never at reset
    repeat (2000) @(posedge ref_clk);
    if (seq_state != 4'd0 || training || train_done) fail("training started without train_start");

    // a whole training
    visited = '0;
    pulse_start();
    wait_trained(12500, ns);
    repeat (2) @(posedge ref_clk);
    $display("trained in %0d ns, states visited %b", ns, visited);
    if (visited[7:0] != 8'b0111_1111) fail($sformatf("states visited %b", visited));
    if (clock_timeout || lane_timeout != '0 || cal_fail != '0 || height_clipped != '0)
      fail($sformatf("flags: clock %0d lanes %b cal %b clipped %b", clock_timeout, lane_timeout, cal_fail, height_clipped));
    if (ns > 20000) fail("training over 20 us");
    repeat (4) @(posedge ref_clk);
    if (!rx_valid || !lanes_valid) fail("rx_valid low after training");
    if (valid_in_training != 0) fail("rx_valid high while training");
    check_lanes("trained", '0, 0);
    if (dut.tracking.held != '0) fail("a lane still waits for its ring reference");

    // margin check: two lanes drifted by a code
    lanes[0].stub.peak = peaks[0] + 1;
    lanes[3].stub.peak = peaks[3] - 1;
    @(posedge ref_clk);
    margin_check <= 1;
    @(posedge ref_clk);
    margin_check <= 0;
    while (!margin_check_done) @(posedge ref_clk);
    if (delay[0] != 7'(peaks[0] + 1) || delay[3] != 7'(peaks[3] - 1) || delay[1] != 7'(peaks[1]))
      fail($sformatf("margin check left lanes at %0d %0d %0d", delay[0], delay[3], delay[1]));
    if (dut.tracking.held == '0) fail("margin check did not take f0 again");
    while (dut.tracking.held != '0) @(posedge ref_clk);
    if (seq_state != 4'd6) fail("not back in mission mode after the margin check");
    lanes[0].stub.peak = peaks[0];
    lanes[3].stub.peak = peaks[3];

    // distance mode: the other stack puts every peak 9 codes later
    setup_lanes(9);
    visited = '0;
    @(posedge ref_clk);
    distance_mode <= 1;
    repeat (3) @(posedge ref_clk);
    if (!training || rx_valid) fail("a distance-mode change did not start a search");
    wait_trained(12500, ns);
    $display("distance mode: searched again in %0d ns, states visited %b", ns, visited);
    if (visited[2:1] != 2'b00) fail("a distance-mode change reran clock detect or calibration");
    check_lanes("distance mode", '0, 9);

    // a lane that never finds its marker
    distance_mode = 0;
    setup_lanes(0);
    lanes[5].stub.frame_on = 0;
    reset_all();
    pulse_start();
    wait_trained(20000, ns);
    $display("lane 5 without a frame: trained in %0d ns, lane_timeout %b", ns, lane_timeout);
    if (lane_timeout != 8'b0010_0000 || clock_timeout || cal_fail != '0) fail($sformatf("flags: lane %b clock %0d cal %b", lane_timeout, clock_timeout, cal_fail));
    if (ns > 20000) fail("training over 20 us");
    check_lanes("lane 5 dead", 8'b0010_0000, 0);
    repeat (4) @(posedge ref_clk);
    if (!rx_valid) fail("the other lanes are not valid");

    // train_start again during calibration and during the search starts over cleanly
    setup_lanes(0);
    reset_all();
    pulse_start();
    while (seq_state != 4'd2) @(posedge ref_clk);
    repeat (20) @(posedge ref_clk);
    pulse_start();
    while (seq_state != 4'd3) @(posedge ref_clk);
    repeat (500) @(posedge ref_clk);
    pulse_start();
    wait_trained(12500, ns);
    $display("restarted twice: trained in %0d ns", ns);
    if (lane_timeout != '0 || cal_fail != '0 || clock_timeout) fail($sformatf("flags after restarts: lanes %b cal %b", lane_timeout, cal_fail));
    check_lanes("restarted", '0, 0);

    // count dwells so slow that the calibration meets its 1 us time-out: every slicer fails
    setup_lanes(0);
    for (int lane = 0; lane < LANES; lane++) set_latency(lane, 110);
    reset_all();
    pulse_start();
    while (seq_state != 4'd3) @(posedge ref_clk);
    repeat (2) @(posedge ref_clk);
    $display("slow calibration: cal_fail %b", cal_fail);
    if (cal_fail != '1) fail($sformatf("calibration past its time-out gave cal_fail %b", cal_fail));
    for (int lane = 0; lane < LANES; lane++) set_latency(lane, 24);

    // dead word clock
    setup_lanes(0);
    word_alive = 0;
    reset_all();
    pulse_start();
    wait_trained(5000, ns);
    $display("dead word clock: done in %0d ns, clock_timeout %0d", ns, clock_timeout);
    if (!clock_timeout || lane_timeout != '0 || cal_fail != '0) fail($sformatf("flags: clock %0d lanes %b cal %b", clock_timeout, lane_timeout, cal_fail));
    if (ns > 1100) fail("clock time-out later than 1 us");
    repeat (4) @(posedge ref_clk);
    if (rx_valid) fail("rx_valid without a word clock");

    if (failures == 0) $display("PASS");
    else $display("FAILED: %0d failures", failures);
    $finish;
  end
endmodule
