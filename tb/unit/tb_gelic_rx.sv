`timescale 1ps/1fs
// RX die logic trained on the TX logic's frames through a behavioural front end: every lane's slicers
// see a pulse height that peaks at one delay code, their own offsets and the trims that gelic_rx drives
module tb_gelic_rx #(parameter int LANES = 8);

  // clocks: TX word and bit clocks, the forwarded word clock and lane clocks, ref 100 ppm slow, the ring
  logic ck_tx = 0, word_tx = 0, ref_clk = 0, ring_clk = 0;
  logic rst_n = 1;
  always #400 ck_tx = !ck_tx;
  always @(posedge ck_tx) word_tx <= !word_tx;
  always #800.08 ref_clk = !ref_clk;
  always #550 ring_clk = !ring_clk;

  // transport delays, because an inertial one longer than the high time would swallow the clock
  logic                  word_clk = 0;
  logic [LANES-1:0]      lane_clk = '0;
  always @(word_tx) word_clk <= #230 word_tx;
  for (genvar lane = 0; lane < LANES; lane++) begin : clocks
    always @(ck_tx) lane_clk[lane] <= #(150 + 40 * lane) ck_tx;
  end

  integer failures = 0;
  integer cycle = 0;
  always @(posedge ref_clk) cycle <= cycle + 1;
  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %s", message);
  endtask

  // TX logic
  logic                   tx_write = 0;
  logic [7:0]             tx_addr = 0;
  logic [15:0]            tx_wdata = 0, tx_rdata;
  logic [LANES-1:0][15:0] tx_word;
  logic [LANES-1:0][7:0]  ser_bits;
  logic [7:0]             clock_bits;
  logic [3:0]             drive_current;
  logic [1:0]             drive_width;
  logic [15:0]            payload = 0;

  gelic_tx #(.LANES(LANES)) tx (
    .word_clk (word_tx), .ck_tx, .rst_n, .reg_write (tx_write), .reg_addr (tx_addr), .reg_wdata (tx_wdata),
    .reg_rdata (tx_rdata), .tx_word, .ser_bits, .clock_bits, .drive_current, .drive_width
  );

  always @(posedge word_tx) begin
    payload <= payload + 1;
    for (int lane = 0; lane < LANES; lane++) tx_word[lane] <= payload + 16'(lane * 16'h1111);
  end

  // RX logic
  logic                    reg_write = 0;
  logic [7:0]              reg_addr = 0;
  logic [15:0]             reg_wdata = 0, reg_rdata;
  logic [LANES-1:0][7:0]   slicer_bits = '0;
  logic [LANES-1:0][127:1] delay_enable_b;
  logic [LANES-1:0][3:0]   skew_bits;
  logic [LANES-1:0][5:0]   trim_even_bits, trim_odd_bits;
  logic                    cal_mute, rx_valid;
  logic [LANES-1:0][15:0]  rx_word;

  gelic_rx #(.LANES(LANES)) dut (
    .ref_clk, .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata, .word_clk, .lane_clk, .slicer_bits,
    .ring_clk, .delay_enable_b, .skew_bits, .trim_even_bits, .trim_odd_bits, .cal_mute, .rx_word, .rx_valid
  );

  // front end
  integer peak [8] = '{44, 57, 63, 70, 49, 38, 81, 60};
  integer top [8] = '{180, 220, 250, 160, 200, 230, 190, 210};
  integer offset_even [8] = '{45, -125, 205, -5, 95, -285, 165, 15};
  integer offset_odd [8] = '{-65, 35, 115, -195, 255, -45, 5, -305};
  integer skew_peak [8] = '{1, -2, 0, 3, -4, 2, 0, -1};
  integer bit_offset [8] = '{0, 3, 5, 7, 2, 6, 1, 4};
  integer groups_late [8] = '{0, 1, 2, 1, 0, 3, 2, 1};
  logic [LANES-1:0] open_coil = '0;
  integer seed = 5;
  integer seen_code [LANES], seen_even [LANES], seen_odd [LANES];

  function automatic integer signed_trim(input logic [5:0] bits);
    return bits[5] ? -integer'(bits[4:0]) : integer'(bits[4:0]);
  endfunction

  // delay code of the active-low enables, -1 for a pattern that is no thermometer code
  function automatic integer enabled_code(input logic [127:1] enable_b);
    integer code;
    code = 0;
    for (int k = 1; k <= 127; k++) code = code + !enable_b[k];
    if (enable_b != ~((127'(1) << code) - 127'(1))) code = -1;
    return code;
  endfunction

  for (genvar lane = 0; lane < LANES; lane++) begin : front
    logic [63:0] history = '0;
    always @(posedge ck_tx) history <= {ser_bits[lane], history[63:8]};

    always @(delay_enable_b[lane]) seen_code[lane] = enabled_code(delay_enable_b[lane]);

    always @(posedge lane_clk[lane]) begin
      integer skew, even_height, odd_height, start, level, noise, random;
      skew = $signed(skew_bits[lane]);
      seen_even[lane] = signed_trim(trim_even_bits[lane]);
      seen_odd[lane] = signed_trim(trim_odd_bits[lane]);
      start = 48 - 8 * groups_late[lane] - bit_offset[lane];
      even_height = top[lane] - 20 * (seen_code[lane] > peak[lane] ? seen_code[lane] - peak[lane] : peak[lane] - seen_code[lane]);
      odd_height = even_height - 10 * (skew > skew_peak[lane] ? skew - skew_peak[lane] : skew_peak[lane] - skew);
      if (even_height < 0 || open_coil[lane]) even_height = 0;
      if (odd_height < 0 || open_coil[lane]) odd_height = 0;
      random = $random(seed);
      for (int i = 0; i < 8; i++) begin
        noise = ((random >> (4 * i)) & 3) - 2 + ((random >> (4 * i + 2)) & 1);
        if (i % 2 == 0) begin
          level = cal_mute ? 0 : (history[start + i] ? even_height : -even_height) + noise;
          slicer_bits[lane][i] <= level + offset_even[lane] > 10 * seen_even[lane];
        end else begin
          level = cal_mute ? 0 : (history[start + i] ? odd_height : -odd_height) + noise;
          slicer_bits[lane][i] <= level + offset_odd[lane] > 10 * seen_odd[lane];
        end
      end
    end
  end

  // register access on ref
  task automatic write_rx(input logic [7:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    reg_addr <= address;
    reg_wdata <= data;
    reg_write <= 1;
    @(posedge ref_clk);
    reg_write <= 0;
  endtask

  task automatic read_rx(input logic [7:0] address, output logic [15:0] data);
    @(posedge ref_clk);
    reg_addr <= address;
    @(posedge ref_clk);
    #1 data = reg_rdata;
  endtask

  task automatic write_tx(input logic [7:0] address, input logic [15:0] data);
    @(posedge word_tx);
    tx_addr <= address;
    tx_wdata <= data;
    tx_write <= 1;
    @(posedge word_tx);
    tx_write <= 0;
  endtask

  task automatic train(input string name, output integer ns);
    logic [15:0] status;
    integer started;
    write_rx(8'h00, 16'h0005);
    started = cycle;
    status = 0;
    while (!status[0] && cycle - started < 15000) read_rx(8'h01, status);
    ns = (cycle - started) * 16 / 10;
    if (!status[0]) fail($sformatf("%s: no train_done", name));
    $display("%s: trained in %0d ns, status %h", name, ns, status);
  endtask

  task automatic check_codes(input logic [LANES-1:0] skip);
    logic [15:0] value;
    integer code;
    for (int lane = 0; lane < LANES; lane++) begin
      if (skip[lane]) continue;
      read_rx(8'h10 + 8'(8 * lane), value);
      code = value;
      if (code != peak[lane]) fail($sformatf("lane %0d: delay %0d, peak %0d", lane, code, peak[lane]));
      if (seen_code[lane] != code) fail($sformatf("lane %0d: enables do not match the code", lane));
      read_rx(8'h12 + 8'(8 * lane), value);
      if ($signed(value[5:0]) != offset_even[lane] / 10 || seen_even[lane] != offset_even[lane] / 10)
        fail($sformatf("lane %0d: even trim %0d, offset %0d tenths", lane, $signed(value[5:0]), offset_even[lane]));
      read_rx(8'h13 + 8'(8 * lane), value);
      if ($signed(value[5:0]) != offset_odd[lane] / 10 || seen_odd[lane] != offset_odd[lane] / 10)
        fail($sformatf("lane %0d: odd trim %0d, offset %0d tenths", lane, $signed(value[5:0]), offset_odd[lane]));
      read_rx(8'h11 + 8'(8 * lane), value);
      if ($signed(value[3:0]) != skew_peak[lane]) fail($sformatf("lane %0d: skew %0d, best %0d", lane, $signed(value[3:0]), skew_peak[lane]));
      read_rx(8'h14 + 8'(8 * lane), value);
      if (10 * value > top[lane] || top[lane] - 10 * value > 10)
        fail($sformatf("lane %0d: height %0d for a peak of %0d tenths", lane, value, top[lane]));
    end
  endtask

  integer ns;
  logic [15:0] value;
  integer markers, lined_up, words, matched, in_line;
  string  name;

  initial begin
    // +case=open trains with lane 2's coil open (four lanes are enough), otherwise every lane is healthy
    if (!$value$plusargs("case=%s", name)) name = "healthy";
    if (name == "open") open_coil = 8'b0000_0100;
    #1 rst_n = 0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1;
    repeat (40) @(posedge ref_clk);
    if (rx_valid) fail("rx_valid before training");
    if ($isunknown(delay_enable_b) || $isunknown(skew_bits) || $isunknown(trim_even_bits) || $isunknown(trim_odd_bits) ||
        $isunknown(cal_mute) || $isunknown(rx_valid) || $isunknown(rx_word) || $isunknown(reg_rdata))
      fail($sformatf("unknown outputs after reset: %b %b %b %b %b %b %h %h", $isunknown(delay_enable_b), $isunknown(skew_bits),
                     $isunknown(trim_even_bits), $isunknown(trim_odd_bits), cal_mute, rx_valid, rx_word, reg_rdata));
    if (name == "open") begin
      train("lane 2 coil open", ns);
      read_rx(8'h02, value);
      if (value != 16'h0004) fail($sformatf("lane_timeout %b with lane 2 open", value));
      read_rx(8'h01, value);
      if (value[4:0] != 5'b01001) fail($sformatf("status %b", value[4:0]));
      check_codes(8'b0000_0100);
      if (ns > 20000) fail("training over 20 us");
      if (!rx_valid) fail("the other lanes are not valid");
      if (failures == 0) $display("PASS");
      else $display("FAILED: %0d failures", failures);
      $finish;
    end

    // every lane healthy
    train("healthy", ns);
    read_rx(8'h01, value);
    if (value[4:0] != 5'b01001) fail($sformatf("status %b", value[4:0]));
    read_rx(8'h02, value);
    if (value != 0) fail($sformatf("lane_timeout %b", value));
    read_rx(8'h05, value);
    if (value != 0) fail($sformatf("cal_fail %b", value));
    read_rx(8'h03, value);
    if (value != 0) fail($sformatf("height_clipped %b", value));
    check_codes('0);
    if (!rx_valid) fail("rx_valid low after training");
    if (ns > 20000) fail("training over 20 us");

    // deskewed frames: every lane's marker in the same word
    markers = 0;
    lined_up = 0;
    repeat (64) begin
      @(posedge word_clk);
      for (int lane = 0; lane < LANES; lane++) markers = markers + ((rx_word[lane] >> 7) == 16'h01fe);
      if (rx_word[0][15:7] == 9'b111111110) begin
        lined_up = lined_up + 1;
        for (int lane = 1; lane < LANES; lane++)
          if ((rx_word[lane] >> 7) != 16'h01fe) fail($sformatf("lane %0d marker not in line with lane 0", lane));
      end
    end
    if (lined_up < 7 || markers != LANES * lined_up) fail($sformatf("%0d markers in %0d frames", markers, lined_up));

    // mission words arrive in line on every lane
    write_tx(8'h00, 16'h0001);
    repeat (40) @(posedge word_clk);
    words = 0;
    matched = 0;
    repeat (64) begin
      @(posedge word_clk);
      words = words + 1;
      in_line = 1;
      for (int lane = 1; lane < LANES; lane++) if (rx_word[lane] != rx_word[0] + 16'(lane * 16'h1111)) in_line = 0;
      matched = matched + in_line;
    end
    if (matched != words) fail($sformatf("mission words in line in %0d of %0d words", matched, words));

    // the ring count, and a margin check on frames after lane 3's peak moved a code up
    read_rx(8'h08, value);
    if (value < 16'd1480 || value > 16'd1500) fail($sformatf("ring count %0d, 1489 expected", value));
    write_tx(8'h00, 16'h0000);
    peak[3] = peak[3] + 1;
    repeat (100) @(posedge ref_clk);
    write_rx(8'h00, 16'h000c);
    value = 0;
    while (!value[4]) read_rx(8'h01, value);
    check_codes('0);
    if (!rx_valid) fail("rx_valid low after the margin check");

    // software trims reach the slicers as sign-magnitude, -32 as -31
    write_rx(8'h12, 16'h0020);
    write_rx(8'h13, 16'h003f);
    write_rx(8'h1a, 16'h000d);
    @(posedge ref_clk);
    if (trim_even_bits[0] != 6'b111111 || trim_odd_bits[0] != 6'b100001 || trim_even_bits[1] != 6'b001101)
      fail($sformatf("trim bits %b %b %b", trim_even_bits[0], trim_odd_bits[0], trim_even_bits[1]));
    if (failures == 0) $display("PASS");
    else $display("FAILED: %0d failures", failures);
    $finish;
  end
endmodule
