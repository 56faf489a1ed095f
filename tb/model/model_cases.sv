`timescale 1ps/1fs
// Model cases for benches/model.py: train, then check PRBS7 payload in mission mode
module model_cases;
  localparam int LANES = 8;

  logic tx_rst_n = 1'b0, rx_rst_n = 1'b0;
  logic rx_reg_write = 1'b0, tx_reg_write = 1'b0;
  logic [7:0] rx_reg_addr = '0, tx_reg_addr = '0;
  logic [15:0] rx_reg_wdata = '0, tx_reg_wdata = '0, rx_reg_rdata, tx_reg_rdata;
  logic [LANES-1:0][15:0] tx_word = '0;
  logic [LANES-1:0][15:0] rx_word;
  logic rx_valid, ref_clk, word_tx_clk, word_rx_clk;

  gelic_model #(.LANES(LANES)) u_model (
    .tx_rst_n(tx_rst_n), .rx_rst_n(rx_rst_n),
    .rx_reg_write(rx_reg_write), .rx_reg_addr(rx_reg_addr), .rx_reg_wdata(rx_reg_wdata), .rx_reg_rdata(rx_reg_rdata),
    .tx_reg_write(tx_reg_write), .tx_reg_addr(tx_reg_addr), .tx_reg_wdata(tx_reg_wdata), .tx_reg_rdata(tx_reg_rdata),
    .tx_word(tx_word), .rx_word(rx_word), .rx_valid(rx_valid),
    .ref_clk(ref_clk), .word_tx_clk(word_tx_clk), .word_rx_clk(word_rx_clk));

  // register buses
  task automatic rx_write(logic [7:0] addr, logic [15:0] data);
    @(negedge ref_clk);
    rx_reg_write = 1'b1;
    rx_reg_addr = addr;
    rx_reg_wdata = data;
    @(negedge ref_clk);
    rx_reg_write = 1'b0;
  endtask

  task automatic rx_read(logic [7:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    rx_reg_addr = addr;
    #1;
    data = rx_reg_rdata;
  endtask

  task automatic tx_write(logic [7:0] addr, logic [15:0] data);
    @(negedge word_tx_clk);
    tx_reg_write = 1'b1;
    tx_reg_addr = addr;
    tx_reg_wdata = data;
    @(negedge word_tx_clk);
    tx_reg_write = 1'b0;
  endtask

  // PRBS7 of each lane's polynomial; the last seven bits, newest in bit 0
  function automatic bit predict(int lane, bit [6:0] last);
    return (lane % 2) ? last[0] ^ last[6] : last[5] ^ last[6];
  endfunction

  bit [6:0] tx_state [LANES];
  always @(posedge word_tx_clk)
    for (int lane = 0; lane < LANES; lane++)
      for (int k = 0; k < 16; k++) begin
        bit value;
        value = predict(lane, tx_state[lane]);
        tx_word[lane][k] <= value;
        tx_state[lane] = {tx_state[lane][5:0], value};
      end

  // mission checker: each lane's payload predicted from its own last seven bits
  bit counting = 1'b0;
  bit [6:0] rx_state [LANES];
  int rx_seen [LANES];
  longint failures = 0, checked = 0, ones = 0, invalid_words = 0;
  always @(posedge word_rx_clk)
    if (counting && !rx_valid) invalid_words++;
    else if (rx_valid)
      for (int lane = 0; lane < LANES; lane++)
        for (int k = 0; k < 16; k++) begin
          bit value;
          value = rx_word[lane][k];
          if (counting && rx_seen[lane] >= 7) begin
            failures += longint'(value != predict(lane, rx_state[lane]));
            checked++;
            ones += longint'(value);
          end
          rx_state[lane] = {rx_state[lane][5:0], value};
          rx_seen[lane]++;
        end

  // lane 0's codes while it trains
  int trace = 0;
  int trace_delay = -1, trace_trim = 99;
  always @(posedge ref_clk)
    if (trace != 0) begin
      int delay, trim;
      logic [5:0] bits;
      delay = 127 - $countones(u_model.delay_enable_b[0]);
      bits = u_model.trim_even_bits[0];
      trim = bits[5] ? -int'(bits[4:0]) : int'(bits[4:0]);
      if (delay != trace_delay || trim != trace_trim)
        $fdisplay(trace, "%0.4f,%0d,%0d,%0d", $realtime * 1.0e-6, delay, trim, u_model.u_rx.registers.height[0]);
      trace_delay = delay;
      trace_trim = trim;
    end

  // far-end clock edges after the clock lane's last slot of the edge's own bit, over the window
  real arrival_sum [2];
  int arrival_count [2];
  always @(u_model.u_analog.forwarded)
    if (counting) begin
      int edge_index;
      real start;
      edge_index = u_model.u_analog.forwarded ? 0 : 1;
      start = -1.0;
      for (longint n = gelic_channel::slot_count[gelic_channel::CLOCK] - 1; n >= 0 && start < 0.0; n--) begin
        int slot;
        real slot_begin;
        slot = int'(n) & (gelic_channel::DEPTH - 1);
        slot_begin = gelic_channel::slot_start[gelic_channel::CLOCK][slot] - gelic_channel::slot_shift[gelic_channel::CLOCK][slot];
        if (slot_begin <= $realtime && gelic_channel::slot_bit[gelic_channel::CLOCK][slot] == (edge_index == 0))
          start = slot_begin;
      end
      if (start >= 0.0) begin
        arrival_sum[edge_index] += $realtime - start;
        arrival_count[edge_index]++;
      end
    end

  function automatic int signed6(logic [5:0] code);
    return code[5] ? int'(code) - 64 : int'(code);
  endfunction

  initial begin
    string trace_path;
    real stack_um, train_vdd, run_vdd, mission_us, settle_us, scan_us, limit_us, started, finished;
    int noise, track, open_data, open_clock, track_k, timing, set_delay, set_skew;
    logic [15:0] status, word;
    bit short_stack;

    stack_um = 30.0;
    train_vdd = 0.0;
    run_vdd = 0.0;
    mission_us = 0.0;
    settle_us = 1.0;
    scan_us = 0.0;
    limit_us = 30.0;
    noise = 1;
    track = 1;
    open_data = 0;
    open_clock = 0;
    track_k = -1;
    timing = 0;
    set_delay = -1;
    set_skew = 99;
    void'($value$plusargs("track_k=%d", track_k));
    void'($value$plusargs("stack=%f", stack_um));
    void'($value$plusargs("noise=%d", noise));
    void'($value$plusargs("track=%d", track));
    void'($value$plusargs("open_data=%h", open_data));
    void'($value$plusargs("open_clock=%d", open_clock));
    void'($value$plusargs("train_vdd=%f", train_vdd));
    void'($value$plusargs("run_vdd=%f", run_vdd));
    void'($value$plusargs("mission_us=%f", mission_us));
    void'($value$plusargs("settle_us=%f", settle_us));
    void'($value$plusargs("scan_us=%f", scan_us));
    void'($value$plusargs("limit_us=%f", limit_us));
    void'($value$plusargs("timing=%d", timing));
    void'($value$plusargs("delay=%d", set_delay));
    void'($value$plusargs("skew=%d", set_skew));
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "model_cases: cannot write %s", trace_path);
      $fdisplay(trace, "time_us,delay_code,trim_even_code,height_code");
    end
    gelic_env::stack_um = stack_um;
    gelic_env::noise_on = noise != 0;
    gelic_env::open_data_coil = open_data[7:0];
    gelic_env::open_clock_coil = open_clock != 0;
    gelic_env::rx_vdd_v = train_vdd;
    short_stack = stack_um < 20.0;
    for (int lane = 0; lane < LANES; lane++) tx_state[lane] = 7'h7f;
    #2;
    $display("response_ps data %0d clock %0d", gelic_channel::response_len[gelic_channel::DATA],
             gelic_channel::response_len[gelic_channel::CLOCK_FRONT]);
    $display("case stack_um %0.1f noise %0d track %0d open_data %02h open_clock %0d train_vdd %0.3f run_vdd %0.3f",
             stack_um, noise, track, open_data, open_clock, train_vdd, run_vdd);

    // reset, then modes and train_start
    #(20000.0);
    tx_rst_n = 1'b1;
    rx_rst_n = 1'b1;
    #(50000.0);
    tx_write(8'h00, {14'd0, short_stack, 1'b0});
    if (track_k >= 0) rx_write(8'h06, 16'(track_k));
    rx_write(8'h00, {12'd0, 1'b0, track[0], short_stack, 1'b0});
    rx_write(8'h00, {12'd0, 1'b0, track[0], short_stack, 1'b1});
    started = $realtime;
    do rx_read(8'h01, status); while (!status[0] && $realtime - started < limit_us * 1.0e6);
    finished = $realtime;
    if (trace != 0) $fclose(trace);
    trace = 0;
    if (status[0]) $display("train_us %0.4f", (finished - started) * 1.0e-6);
    else $display("train_us none");
    $display("status %04h", status);
    rx_read(8'h02, word);
    $display("lane_timeout %02h", word[7:0]);
    rx_read(8'h03, word);
    $display("height_clipped %02h", word[7:0]);
    rx_read(8'h05, word);
    $display("cal_fail %04h", word);
    for (int lane = 0; lane < LANES; lane++) begin
      logic [15:0] codes [5];
      for (int field = 0; field < 5; field++) rx_read(8'(8'h10 + 8 * lane + field), codes[field]);
      $display("codes %0d delay %0d skew %0d trim_even %0d trim_odd %0d height %0d", lane, codes[0][6:0],
               int'($signed(codes[1][3:0])), signed6(codes[2][5:0]), signed6(codes[3][5:0]), codes[4][5:0]);
    end
    $display("drive current %0d width %0d", u_model.drive_current, u_model.drive_width);

    // codes set by hand on every lane after training
    if (set_delay >= 0 || set_skew != 99) begin
      for (int lane = 0; lane < LANES; lane++) begin
        if (set_delay >= 0) rx_write(8'(8'h10 + 8 * lane), 16'(set_delay));
        if (set_skew != 99) rx_write(8'(8'h11 + 8 * lane), 16'(set_skew & 15));
      end
      $display("codes set delay %0d skew %0d", set_delay, set_skew);
    end

    // mission: payload on, supply moved, then the compared window
    if (mission_us > 0.0) begin
      tx_write(8'h00, {14'd0, short_stack, 1'b1});
      if (run_vdd != 0.0) gelic_env::rx_vdd_v = run_vdd;
      #(settle_us * 1.0e6);
      gelic_channel::clear_window();
      counting = 1'b1;
      gelic_env::margin_on = 1'b1;
      gelic_env::timing_on = timing != 0;
      if (scan_us > 0.0) begin
        gelic_env::scan_on = 1'b1;
        #(scan_us * 1.0e6);
        gelic_env::scan_on = 1'b0;
        #((mission_us - scan_us) * 1.0e6);
      end else #(mission_us * 1.0e6);
      counting = 1'b0;
      gelic_env::margin_on = 1'b0;
      gelic_env::timing_on = 1'b0;
      $display("arrival rise %0.3f fall %0.3f edges %0d %0d", arrival_sum[0] / arrival_count[0],
               arrival_sum[1] / arrival_count[1], arrival_count[0], arrival_count[1]);
      $display("mission errors %0d bits %0d ones %0d invalid_words %0d", failures, checked, ones, invalid_words);
      for (int lane = 0; lane < LANES; lane++) begin
        logic [15:0] delay;
        rx_read(8'h10 + 8 * lane, delay);
        $display("margin %0d even %0.4f odd %0.4f samples %0d %0d delay %0d early %0.4f %0.4f late %0.4f %0.4f",
                 lane, gelic_channel::margin_mv[lane][0], gelic_channel::margin_mv[lane][1],
                 gelic_channel::margin_samples[lane][0], gelic_channel::margin_samples[lane][1], delay[6:0],
                 gelic_channel::margin_early_mv[lane][0], gelic_channel::margin_early_mv[lane][1],
                 gelic_channel::margin_late_mv[lane][0], gelic_channel::margin_late_mv[lane][1]);
      end
      if (timing != 0)
        for (int lane = 0; lane < LANES; lane++)
          $display("timing %0d even %0.4f odd %0.4f samples %0d %0d lost %0d %0d", lane,
                   gelic_channel::timing_sum_ps[lane][0] / gelic_channel::timing_samples[lane][0],
                   gelic_channel::timing_sum_ps[lane][1] / gelic_channel::timing_samples[lane][1],
                   gelic_channel::timing_samples[lane][0], gelic_channel::timing_samples[lane][1],
                   gelic_channel::timing_lost[lane][0], gelic_channel::timing_lost[lane][1]);
      if (scan_us > 0.0)
        for (int lane = 0; lane < LANES; lane++)
          for (int odd = 0; odd < 2; odd++) begin
            string line;
            line = $sformatf("scan %0d %0d %0d", lane, odd, gelic_channel::scan_samples[lane][odd]);
            for (int i = 0; i < gelic_channel::SCAN; i++)
              line = {line, $sformatf(" %0.4f", gelic_channel::scan_mv[lane][odd][i])};
            $display("%s", line);
          end
    end
    $display("done");
    $finish;
  end
endmodule
