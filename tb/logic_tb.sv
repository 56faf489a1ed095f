`timescale 1ps/1fs
// Self-checking testbench of the logic around the real-number model. Software's view only: register
// writes and reads, the TX payload in and the RX payload out, and the model's bench knobs.
module logic_tb;
  import gelic_env::*;

  localparam int LANES = 8;

  // RX registers
  localparam logic [7:0] RX_CTRL = 8'h00, RX_STATUS = 8'h01, RX_LANE_TIMEOUT = 8'h02, RX_HEIGHT_CLIPPED = 8'h03,
                         RX_TRACK_CLIPPED = 8'h04, RX_CAL_FAIL = 8'h05, RX_TRACK_K = 8'h06, RX_SEQ_STATE = 8'h07,
                         RX_RING_COUNT = 8'h08;
  localparam logic [7:0] LANE_DELAY = 8'd0, LANE_SKEW = 8'd1, LANE_TRIM_EVEN = 8'd2, LANE_TRIM_ODD = 8'd3,
                         LANE_HEIGHT = 8'd4, LANE_ERRORS = 8'd5;
  localparam int TRAIN_DONE = 0, TRAINING = 1, CLOCK_TIMEOUT = 2, LANES_VALID = 3, MARGIN_DONE = 4;

  // TX registers
  localparam logic [7:0] TX_CTRL = 8'h00;

  function automatic logic [7:0] lane_reg(input int lane, input logic [7:0] field);
    return 8'h10 + 8'(8 * lane) + field;
  endfunction

  // model
  logic rx_rst_n = 1'b0, tx_rst_n = 1'b0;
  logic rx_write = 1'b0, tx_write = 1'b0;
  logic [7:0] rx_addr = '0, tx_addr = '0;
  logic [15:0] rx_wdata = '0, tx_wdata = '0;
  wire [15:0] rx_rdata, tx_rdata;
  logic [LANES-1:0][15:0] tx_word;
  wire [LANES-1:0][15:0] rx_word;
  wire rx_valid;
  wire ref_clk, word_tx_clk, word_rx_clk;

  gelic_model model (
    .tx_rst_n(tx_rst_n), .rx_rst_n(rx_rst_n),
    .rx_reg_write(rx_write), .rx_reg_addr(rx_addr), .rx_reg_wdata(rx_wdata), .rx_reg_rdata(rx_rdata),
    .tx_reg_write(tx_write), .tx_reg_addr(tx_addr), .tx_reg_wdata(tx_wdata), .tx_reg_rdata(tx_rdata),
    .tx_word(tx_word), .rx_word(rx_word), .rx_valid(rx_valid),
    .ref_clk(ref_clk), .word_tx_clk(word_tx_clk), .word_rx_clk(word_rx_clk)
  );

  // payload: each lane sends its number over a running count
  logic [12:0] payload_count = '0;
  always @(posedge word_tx_clk) payload_count <= payload_count + 1'b1;
  for (genvar lane = 0; lane < LANES; lane++) begin : payload
    assign tx_word[lane] = {3'(lane), payload_count};
  end

  // results
  int failures = 0;
  int cases = 0;
  string reason;
  string group;

  task automatic fail(input string text);
    if (reason == "") reason = text;
  endtask

  task automatic report(input string name);
    cases++;
    if (reason == "") $display("case %s: pass", name);
    else begin
      failures++;
      $display("case %s: FAIL %s", name, reason);
    end
    $fflush();
    reason = "";
  endtask

  // register access on each die's register clock, driven away from its rising edge
  task automatic rx_write_reg(input logic [7:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    rx_addr = addr;
    rx_wdata = data;
    rx_write = 1'b1;
    @(negedge ref_clk);
    rx_write = 1'b0;
  endtask

  task automatic rx_read(input logic [7:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    rx_addr = addr;
    #1;
    data = rx_rdata;
  endtask

  task automatic tx_write_reg(input logic [7:0] addr, input logic [15:0] data);
    @(negedge word_tx_clk);
    tx_addr = addr;
    tx_wdata = data;
    tx_write = 1'b1;
    @(negedge word_tx_clk);
    tx_write = 1'b0;
  endtask

  // software's copy of the RX CTRL fields
  logic short_mode = 1'b0, track_on = 1'b1;

  task automatic rx_ctrl(input bit start, input bit margin);
    rx_write_reg(RX_CTRL, {12'd0, margin, track_on, short_mode, start});
  endtask

  task automatic tx_ctrl(input bit mission, input bit short_stack);
    tx_write_reg(TX_CTRL, {14'd0, short_stack, mission});
  endtask

  // knobs and resets
  real params_delay_ps [128];
  real params_trim_mv [63];

  // The coils take the stack knob when the params are loaded, so a change during a run is handed to
  // them here. One process makes the update, because the compiled bench would otherwise hold the coils'
  // whole table code once for every call; it runs in the same time step.
  int stack_changes = 0;

  task automatic set_stack(input real um);
    stack_um = um;
    stack_changes++;
  endtask

  always @(stack_changes) if (model.ready) model.u_analog.u_coils.update();

  task automatic defaults;
    set_stack(30.0);
    open_data_coil = '0;
    open_clock_coil = 1'b0;
    noise_on = 1'b0;
    noise_seed = 1;
    for (int lane = 0; lane < LANES; lane++) begin
      slicer_offset_mv[lane][0] = 0.0;
      slicer_offset_mv[lane][1] = 0.0;
    end
    clock_stop = 1'b0;
    tx_force_zero = '0;
    flip_bit = '0;
    rx_vdd_v = 0.0;
    clock_path_extra_ps = 0.0;
    short_mode = 1'b0;
    track_on = 1'b1;
  endtask

  task automatic reset_both;
    rx_rst_n = 1'b0;
    tx_rst_n = 1'b0;
    rx_write = 1'b0;
    tx_write = 1'b0;
    #20ns;
    tx_rst_n = 1'b1;
    rx_rst_n = 1'b1;
    #50ns;
  endtask

  task automatic reset_rx;
    rx_rst_n = 1'b0;
    rx_write = 1'b0;
    #20ns;
    rx_rst_n = 1'b1;
    #50ns;
  endtask

  task automatic begin_case;
    defaults();
    reset_both();
  endtask

  // state read back after training
  typedef struct {
    logic [15:0] status;
    logic [7:0]  lane_timeout;
    logic [7:0]  height_clipped;
    logic [7:0]  track_clipped;
    logic [15:0] cal_fail;
    logic [6:0]  delay [LANES];
    logic [3:0]  skew [LANES];
    logic [5:0]  trim_even [LANES];
    logic [5:0]  trim_odd [LANES];
    logic [5:0]  height [LANES];
    logic [15:0] errors [LANES];
    real         train_us;
  } snapshot_t;

  // The long helpers run in service processes, so each has one copy in the compiled bench and not one
  // for every call.
  int read_asked = 0, read_served = 0;
  snapshot_t read_result;

  task automatic read_state(output snapshot_t state);
    read_asked++;
    wait (read_served == read_asked);
    state = read_result;
  endtask

  initial forever begin
    wait (read_asked != read_served);
    read_state_now(read_result);
    read_served++;
  end

  task automatic read_state_now(output snapshot_t state);
    logic [15:0] value;
    rx_read(RX_STATUS, state.status);
    rx_read(RX_LANE_TIMEOUT, value);
    state.lane_timeout = value[7:0];
    rx_read(RX_HEIGHT_CLIPPED, value);
    state.height_clipped = value[7:0];
    rx_read(RX_TRACK_CLIPPED, value);
    state.track_clipped = value[7:0];
    rx_read(RX_CAL_FAIL, state.cal_fail);
    for (int lane = 0; lane < LANES; lane++) begin
      rx_read(lane_reg(lane, LANE_DELAY), value);
      state.delay[lane] = value[6:0];
      rx_read(lane_reg(lane, LANE_SKEW), value);
      state.skew[lane] = value[3:0];
      rx_read(lane_reg(lane, LANE_TRIM_EVEN), value);
      state.trim_even[lane] = value[5:0];
      rx_read(lane_reg(lane, LANE_TRIM_ODD), value);
      state.trim_odd[lane] = value[5:0];
      rx_read(lane_reg(lane, LANE_HEIGHT), value);
      state.height[lane] = value[5:0];
      rx_read(lane_reg(lane, LANE_ERRORS), state.errors[lane]);
    end
    state.train_us = 0.0;
  endtask

  // Waits until the sequencer has left training; gives the time from the request in us, or -1.
  int wait_asked = 0, wait_served = 0;
  realtime wait_started;
  real wait_limit_us, wait_elapsed_us;

  task automatic wait_training(input realtime started, input real limit_us, output real elapsed_us);
    wait_started = started;
    wait_limit_us = limit_us;
    wait_asked++;
    wait (wait_served == wait_asked);
    elapsed_us = wait_elapsed_us;
  endtask

  initial forever begin
    wait (wait_asked != wait_served);
    wait_training_now(wait_started, wait_limit_us, wait_elapsed_us);
    wait_served++;
  end

  task automatic wait_training_now(input realtime started, input real limit_us, output real elapsed_us);
    logic [15:0] status;
    elapsed_us = -1.0;
    #100ns;
    forever begin
      rx_read(RX_STATUS, status);
      if (!status[TRAINING]) begin
        elapsed_us = ($realtime - started) / 1.0e6;
        break;
      end
      if ($realtime - started > limit_us * 1.0e6) break;
      #200ns;
    end
  endtask

  // The software order: TX mode, RX mode and train_start, wait, TX mission.
  int train_asked = 0, train_served = 0;
  bit train_short;
  snapshot_t train_result;
  string train_reason;

  task automatic train(input bit short_stack, output snapshot_t state);
    train_short = short_stack;
    train_asked++;
    wait (train_served == train_asked);
    state = train_result;
    if (train_reason != "") fail(train_reason);
  endtask

  initial forever begin
    string saved;
    wait (train_asked != train_served);
    saved = reason;
    reason = "";
    train_now(train_short, train_result);
    train_reason = reason;
    reason = saved;
    train_served++;
  end

  task automatic train_now(input bit short_stack, output snapshot_t state);
    realtime started;
    real elapsed;
    short_mode = short_stack;
    tx_ctrl(1'b0, short_stack);
    started = $realtime;
    rx_ctrl(1'b1, 1'b0);
    wait_training(started, 40.0, elapsed);
    if (elapsed < 0.0) fail("training never ended");
    read_state(state);
    state.train_us = elapsed;
    if ($test$plusargs("verbose")) begin
      $display("# %0t: trained in %.2f us, STATUS %h LANE_TIMEOUT %h CAL_FAIL %h delays %0d %0d %0d %0d %0d %0d %0d %0d",
               $time, elapsed, state.status, state.lane_timeout, state.cal_fail, state.delay[0], state.delay[1],
               state.delay[2], state.delay[3], state.delay[4], state.delay[5], state.delay[6], state.delay[7]);
      $fflush();
    end
    tx_ctrl(1'b1, short_stack);
  endtask

  int expect_asked = 0, expect_served = 0;
  snapshot_t expect_state;
  string expect_where, expect_reason;

  task automatic expect_trained(input snapshot_t state, input string where);
    expect_state = state;
    expect_where = where;
    expect_asked++;
    wait (expect_served == expect_asked);
    if (expect_reason != "") fail(expect_reason);
  endtask

  initial forever begin
    string saved;
    wait (expect_asked != expect_served);
    saved = reason;
    reason = "";
    expect_trained_now(expect_state, expect_where);
    expect_reason = reason;
    reason = saved;
    expect_served++;
  end

  task automatic expect_trained_now(input snapshot_t state, input string where);
    if (!state.status[TRAIN_DONE]) fail($sformatf("%s: no train_done (STATUS %h)", where, state.status));
    if (!state.status[LANES_VALID]) fail($sformatf("%s: lanes_valid low (STATUS %h)", where, state.status));
    if (state.status[CLOCK_TIMEOUT]) fail($sformatf("%s: clock_timeout", where));
    if (state.lane_timeout != 0) fail($sformatf("%s: LANE_TIMEOUT %h", where, state.lane_timeout));
    if (state.cal_fail != 0) fail($sformatf("%s: CAL_FAIL %h", where, state.cal_fail));
    if (state.track_clipped != 0) fail($sformatf("%s: TRACK_CLIPPED %h", where, state.track_clipped));
    if (state.train_us > 20.0) fail($sformatf("%s: training took %.2f us", where, state.train_us));
    for (int lane = 0; lane < LANES; lane++)
      if (state.height[lane] == 0) fail($sformatf("%s: lane %0d height 0", where, lane));
  endtask

  // Every lane must carry its own number and one common running count, so the lanes are deskewed.
  int payload_asked = 0, payload_served = 0;
  string payload_where, payload_reason;

  task automatic check_payload(input string where);
    payload_where = where;
    payload_asked++;
    wait (payload_served == payload_asked);
    if (payload_reason != "") fail(payload_reason);
  endtask

  initial forever begin
    string saved;
    wait (payload_asked != payload_served);
    saved = reason;
    reason = "";
    check_payload_now(payload_where);
    payload_reason = reason;
    reason = saved;
    payload_served++;
  end

  task automatic check_payload_now(input string where);
    logic [12:0] last;
    #200ns;
    for (int word = 0; word < 64; word++) begin
      @(negedge word_rx_clk);
      if (!rx_valid) begin
        fail($sformatf("%s: rx_valid low in mission mode", where));
        return;
      end
      for (int lane = 0; lane < LANES; lane++) begin
        if (rx_word[lane][15:13] != 3'(lane) || rx_word[lane][12:0] != rx_word[0][12:0]) begin
          fail($sformatf("%s: lane %0d word %h against lane 0 %h", where, lane, rx_word[lane], rx_word[0]));
          return;
        end
      end
      if (word > 0 && rx_word[0][12:0] != last + 1'b1) begin
        fail($sformatf("%s: count %h after %h", where, rx_word[0][12:0], last));
        return;
      end
      last = rx_word[0][12:0];
    end
  endtask

  // A full training on a stack, checked end to end.
  task automatic train_and_check(input bit short_stack, input string where, output snapshot_t state);
    train(short_stack, state);
    expect_trained(state, where);
    if (reason == "") check_payload(where);
  endtask

  // params from the same file the model reads
  task automatic read_params(input string path);
    int fd, count;
    string name, line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open params %s", path);
    while (!$feof(fd)) begin
      int code;
      code = $fscanf(fd, "%s", name);
      if (code != 1) break;
      if (name.getc(0) == "#") begin
        void'($fgets(line, fd));
        continue;
      end
      void'($fscanf(fd, "%d", count));
      if (name == "delay_ps" || name == "trim_mv") begin
        if ((name == "delay_ps" && count != 128) || (name == "trim_mv" && count != 63))
          $fatal(1, "params table %s holds %0d values", name, count);
        for (int i = 0; i < count; i++) begin
          real value;
          void'($fscanf(fd, "%f", value));
          if (name == "delay_ps") params_delay_ps[i] = value;
          else params_trim_mv[i] = value;
        end
      end else begin
        void'($fgets(line, fd));
      end
    end
    $fclose(fd);
  endtask

  // The slicer adds its extra offset to the trimmed threshold, so calibration cancels it with a code of
  // the opposite sign.
  localparam real OFFSET_SIGN = -1.0;

  // the model's own view over a window of the training frame, without noise
  task automatic model_window;
    gelic_channel::clear_window();
    margin_on = 1'b1;
    scan_on = 1'b1;
    #300ns;
    margin_on = 1'b0;
    scan_on = 1'b0;
  endtask

  // Each polarity of the even slicer's input on its own: the threshold is moved far beyond the other
  // polarity's reach for one window, so the scan's smallest level is always a bit of this polarity.
  localparam real FAR_MV = 1.0e4;
  real polarity_mv [2][LANES][gelic_channel::SCAN];

  task automatic polarity_windows;
    for (int ones = 0; ones < 2; ones++) begin
      for (int lane = 0; lane < LANES; lane++) slicer_offset_mv[lane][0] += ones ? FAR_MV : -FAR_MV;
      model_window();
      for (int lane = 0; lane < LANES; lane++) begin
        slicer_offset_mv[lane][0] -= ones ? FAR_MV : -FAR_MV;
        for (int i = 0; i < gelic_channel::SCAN; i++) polarity_mv[ones][lane][i] = gelic_channel::scan_mv[lane][0][i] + FAR_MV;
      end
    end
  endtask

  // Catmull-Rom spline through one polarity's scan, at a fractional step
  function automatic real polarity_at(input int ones, input int lane, input real at);
    int i;
    real u, p0, p1, p2, p3;
    i = $rtoi($floor(at));
    u = at - real'(i);
    p0 = polarity_mv[ones][lane][i - 1];
    p1 = polarity_mv[ones][lane][i];
    p2 = polarity_mv[ones][lane][i + 1];
    p3 = polarity_mv[ones][lane][i + 2];
    return 0.5 * (2.0 * p1 + (p2 - p0) * u + (2.0 * p0 - 5.0 * p1 + 4.0 * p2 - p3) * u * u +
                  (3.0 * p1 - p0 - 3.0 * p2 + p3) * u * u * u);
  endfunction

  // Offset of the even slicer's best sampling instant from its present one, ps. The margin is the smaller
  // of the two polarities, and where they cross, its top is a corner that a parabola through the 2 ps scan
  // misses by up to half a step. So each polarity is interpolated on its own and the smaller taken on a
  // 0.05 ps grid. A saturated front end gives a flat top, so the peak is the centre of the points within
  // 0.1 mV of the best one.
  localparam int FINE_PER_STEP = 40;
  localparam int FINE_COUNT = (gelic_channel::SCAN - 3) * FINE_PER_STEP + 1;

  function automatic real model_peak_offset_ps(input int lane);
    real eye [FINE_COUNT];
    real top;
    int count, best, first, last;
    count = FINE_COUNT;
    best = 0;
    for (int k = 0; k < count; k++) begin
      real at, ones, zeros;
      at = 1.0 + real'(k) / real'(FINE_PER_STEP);
      ones = polarity_at(1, lane, at);
      zeros = polarity_at(0, lane, at);
      eye[k] = ones < zeros ? ones : zeros;
      if (eye[k] > eye[best]) best = k;
    end
    top = eye[best];
    first = best;
    last = best;
    while (first > 0 && eye[first - 1] > top - 0.1) first--;
    while (last < count - 1 && eye[last + 1] > top - 0.1) last++;
    if ($test$plusargs("verbose"))
      $display("# eye lane %0d: %.2f mV at %.2f ps, margin %.2f mV", lane, top,
               (1.0 + 0.5 * real'(first + last) / real'(FINE_PER_STEP) - real'(gelic_channel::SCAN / 2)) *
               gelic_channel::SCAN_STEP_PS, gelic_channel::margin_mv[lane][0]);
    return (1.0 + 0.5 * real'(first + last) / real'(FINE_PER_STEP) - real'(gelic_channel::SCAN / 2)) *
           gelic_channel::SCAN_STEP_PS;
  endfunction

  // Height as the threshold probe finds it: steps from the calibrated code towards the side with more
  // room while the smallest data-signed level still clears the threshold, saturating at +-31.
  function automatic int model_height_codes(input int lane, input int calibrated, output bit clipped);
    real level, offset;
    int height, code;
    bit ones;
    level = gelic_channel::margin_mv[lane][0];
    offset = slicer_offset_mv[lane][0];
    ones = calibrated <= 0;
    height = 0;
    clipped = 1'b0;
    for (int step = 1; step <= 31; step++) begin
      code = ones ? calibrated + step : calibrated - step;
      if (code > 31 || code < -31) begin
        clipped = 1'b1;
        break;
      end
      if (ones ? trim_mv(code) + offset < level : trim_mv(code) + offset > -level) height = step;
      else break;
    end
    if (height == 31) clipped = 1'b1;
    return height;
  endfunction

  function automatic real model_peak_mv(input int lane);
    real best;
    best = gelic_channel::scan_mv[lane][0][0];
    for (int i = 1; i < gelic_channel::SCAN; i++)
      if (gelic_channel::scan_mv[lane][0][i] > best) best = gelic_channel::scan_mv[lane][0][i];
    return best;
  endfunction

  function automatic real local_step_ps(input int code);
    real below, above;
    below = code > 0 ? params_delay_ps[code] - params_delay_ps[code - 1] : 0.0;
    above = code < 127 ? params_delay_ps[code + 1] - params_delay_ps[code] : 0.0;
    return below > above ? below : above;
  endfunction

  // Trained codes against the model, strictly: the delay within one step of the peak and the height
  // within one code or flagged as clipped; or else at least 80 % of the best level. A clipped height
  // puts the phase at the centre of a plateau, which an asymmetric lobe moves off the peak. The TX must
  // send the training frame.
  int model_asked = 0, model_served = 0;
  bit model_windows_kept = 1'b0;
  snapshot_t model_state;
  logic [7:0] model_lanes;
  bit model_strict;
  string model_where, model_reason;

  task automatic check_against_model(input snapshot_t state, input logic [7:0] lanes, input string where,
                                     input bit strict);
    model_strict = strict;
    model_state = state;
    model_lanes = lanes;
    model_where = where;
    model_asked++;
    wait (model_served == model_asked);
    if (model_reason != "") fail(model_reason);
  endtask

  initial forever begin
    string saved;
    wait (model_asked != model_served);
    saved = reason;
    reason = "";
    check_against_model_now(model_state, model_lanes, model_where, model_strict);
    model_reason = reason;
    reason = saved;
    model_served++;
  end

  task automatic check_against_model_now(input snapshot_t state, input logic [7:0] lanes, input string where,
                                         input bit strict);
    if (!model_windows_kept) begin
      if (strict) polarity_windows();
      model_window();
    end
    for (int lane = 0; lane < LANES; lane++) begin
      real peak;
      int height;
      bit clipped;
      if (!lanes[lane]) continue;
      if (!strict) begin
        if (gelic_channel::scan_mv[lane][0][gelic_channel::SCAN / 2] < 0.8 * model_peak_mv(lane))
          fail($sformatf("%s: lane %0d at code %0d has %.1f mV of the model's best %.1f mV", where, lane,
                         state.delay[lane], gelic_channel::scan_mv[lane][0][gelic_channel::SCAN / 2],
                         model_peak_mv(lane)));
        continue;
      end
      peak = model_peak_offset_ps(lane);
      if (peak > local_step_ps(state.delay[lane]) || peak < -local_step_ps(state.delay[lane]))
        fail($sformatf("%s: lane %0d at code %0d is %.1f ps off the model's peak", where, lane, state.delay[lane], peak));
      height = model_height_codes(lane, signed_trim(state.trim_even[lane]), clipped);
      if (!state.height_clipped[lane] && (int'(state.height[lane]) > height + 1 || int'(state.height[lane]) < height - 1))
        fail($sformatf("%s: lane %0d height %0d, model %0d%s", where, lane, state.height[lane], height,
                       clipped ? " clipped" : ""));
    end
  endtask

  function automatic real trim_mv(input int code);
    return params_trim_mv[code + 31];
  endfunction

  function automatic int signed_trim(input logic [5:0] value);
    return int'(signed'(value));
  endfunction

  // mean step and the delay codes of one UI
  function automatic real step_ps;
    return (params_delay_ps[127] - params_delay_ps[0]) / 127.0;
  endfunction

  // A negative delay in the clock path is no delay at all, and a whole UI more leaves the sampling
  // point on the same lobe, so extra delays are taken modulo the UI.
  function automatic real extra_ps(input real delay);
    return delay - 100.0 * $floor(delay / 100.0);
  endfunction

  function automatic int code_at(input real delay);
    int best;
    best = 0;
    for (int code = 1; code < 128; code++)
      if ((params_delay_ps[code] - delay) ** 2 < (params_delay_ps[best] - delay) ** 2) best = code;
    return best;
  endfunction

  //--------------------------------------------------------------------------------------------------------
  // cases

  // long-stack codes of lane 0 trained at the corner's own supply and at 0.735 V
  int long_delay = -1;
  int fast_supply_delay = -1;

  task automatic case_train(input bit short_stack);
    snapshot_t state;
    begin_case();
    set_stack(short_stack ? 15.0 : 30.0);
    train_and_check(short_stack, short_stack ? "short" : "long", state);
    if (reason == "" && !short_stack) long_delay = state.delay[0];
    if (reason == "") begin
      tx_ctrl(1'b0, short_stack);
      #200ns;
      check_against_model(state, 8'hff, "frame", 1'b0);
    end
    $display("# %s stack trained in %.2f us, lane 0 delay %0d height %0d", short_stack ? "short" : "long",
             state.train_us, state.delay[0], state.height[0]);
  endtask

  task automatic case_open_data_coil(input int open_lane);
    snapshot_t state;
    begin_case();
    open_data_coil = 8'(1 << open_lane);
    train(1'b0, state);
    if (state.lane_timeout != 8'(1 << open_lane)) fail($sformatf("LANE_TIMEOUT %h", state.lane_timeout));
    if (state.status[CLOCK_TIMEOUT]) fail("clock_timeout");
    if (state.cal_fail != 0) fail($sformatf("CAL_FAIL %h", state.cal_fail));
    for (int lane = 0; lane < LANES; lane++)
      if (lane != open_lane && state.height[lane] == 0) fail($sformatf("lane %0d height 0", lane));
    if (state.train_us > 20.0) fail($sformatf("training took %.2f us", state.train_us));
  endtask

  task automatic case_open_clock_coil;
    snapshot_t state;
    begin_case();
    open_clock_coil = 1'b1;
    noise_on = 1'b1;
    train(1'b0, state);
    if (!state.status[CLOCK_TIMEOUT]) fail($sformatf("no clock_timeout (STATUS %h)", state.status));
    if (state.status[LANES_VALID]) fail("lanes_valid set");
    #1us;
    if (rx_valid) fail("rx_valid set");
  endtask

  task automatic case_cal_fail;
    snapshot_t state;
    begin_case();
    // well beyond the trim range
    slicer_offset_mv[3][1] = 3.0 * trim_mv(31);
    train(1'b0, state);
    if (state.cal_fail != 16'(1 << 7)) fail($sformatf("CAL_FAIL %h, not only lane 3 odd", state.cal_fail));
    if (state.status[CLOCK_TIMEOUT]) fail("clock_timeout");
    if ((state.lane_timeout & ~8'h08) != 0) fail($sformatf("LANE_TIMEOUT %h", state.lane_timeout));
  endtask

  // Calibrated codes under the threshold probe, one code a lane, at the ff params. The offset puts the
  // cancelling point half a code beyond the wanted one, where the SAR ends.
  localparam int CAL_CODES [7] = '{0, 16, -16, 25, -25, 31, -31};
  localparam string CAL_NAMES [7] = '{"0", "p16", "m16", "p25", "m25", "p31", "m31"};

  task automatic case_cal_codes;
    snapshot_t state;
    string reasons [7];
    begin_case();
    for (int lane = 0; lane < LANES; lane++) begin
      int code;
      real cancel;
      code = CAL_CODES[lane % 7];
      if (code >= 0) cancel = code == 31 ? 1.5 * trim_mv(31) - 0.5 * trim_mv(30) : 0.5 * (trim_mv(code) + trim_mv(code + 1));
      else cancel = code == -31 ? 1.5 * trim_mv(-31) - 0.5 * trim_mv(-30) : 0.5 * (trim_mv(code) + trim_mv(code - 1));
      slicer_offset_mv[lane][0] = OFFSET_SIGN * cancel;
      slicer_offset_mv[lane][1] = OFFSET_SIGN * cancel;
    end
    train(1'b0, state);
    tx_ctrl(1'b0, 1'b0);
    #200ns;
    // the scans are taken once for all lanes, which then are checked one by one
    check_against_model(state, 8'h00, "trained", 1'b1);
    model_windows_kept = 1'b1;
    for (int index = 0; index < 7; index++) begin
      int lane, code;
      lane = index;
      code = CAL_CODES[index];
      reason = "";
      if (signed_trim(state.trim_even[lane]) != code || signed_trim(state.trim_odd[lane]) != code)
        fail($sformatf("lane %0d trims %0d and %0d", lane, signed_trim(state.trim_even[lane]),
                       signed_trim(state.trim_odd[lane])));
      if (state.cal_fail[2*lane +: 2] != ((code == 31 || code == -31) ? 2'b11 : 2'b00))
        fail($sformatf("lane %0d cal_fail %b", lane, state.cal_fail[2*lane +: 2]));
      if (state.lane_timeout[lane]) fail($sformatf("lane %0d timed out", lane));
      if (reason == "") check_against_model(state, 8'(1 << lane), "trained", 1'b1);
      reasons[index] = reason;
    end
    model_windows_kept = 1'b0;
    for (int index = 0; index < 7; index++) begin
      reason = reasons[index];
      report({"cal_code_", CAL_NAMES[index]});
    end
  endtask

  // Mode change from the long to the short stack in mission mode, in either write order.
  task automatic case_mode_change(input bit tx_first, input real gap_us);
    snapshot_t state;
    realtime started;
    real elapsed;
    begin_case();
    train_and_check(1'b0, "long", state);
    if (reason != "") return;
    set_stack(15.0);
    short_mode = 1'b1;
    started = $realtime;
    if (tx_first) begin
      tx_ctrl(1'b0, 1'b1);
      #(gap_us * 1us);
      rx_ctrl(1'b1, 1'b0);
    end else begin
      rx_ctrl(1'b1, 1'b0);
      #(gap_us * 1us);
      tx_ctrl(1'b0, 1'b1);
    end
    wait_training(started, 40.0, elapsed);
    if (elapsed < 0.0) fail("training never ended");
    read_state(state);
    // RX first by more than the training time-outs: software sees the failed run and trains again
    if (!tx_first && (state.lane_timeout != 0 || !state.status[LANES_VALID])) begin
      $display("# mode change, RX first by %.0f us: retrained after LANE_TIMEOUT %h", gap_us, state.lane_timeout);
      started = $realtime;
      rx_ctrl(1'b1, 1'b0);
      wait_training(started, 40.0, elapsed);
      read_state(state);
    end
    state.train_us = 0.0;
    expect_trained(state, "short");
    if (reason == "") check_against_model(state, 8'hff, "short", 1'b0);
    tx_ctrl(1'b1, 1'b1);
    if (reason == "") check_payload("short");
  endtask

  task automatic case_rx_reset_mission;
    snapshot_t state;
    logic [15:0] value;
    begin_case();
    train_and_check(1'b0, "first", state);
    if (reason != "") return;
    reset_rx();
    #100ns;
    if (rx_valid) fail("rx_valid after the RX reset");
    rx_read(RX_STATUS, value);
    if (value != 0) fail($sformatf("STATUS %h after the RX reset", value));
    rx_read(lane_reg(0, LANE_DELAY), value);
    if (value != 16'd64) fail($sformatf("DELAY %0d after the RX reset", value));
    short_mode = 1'b0;
    track_on = 1'b1;
    train_and_check(1'b0, "retrain", state);
  endtask

  task automatic case_reset_mid_search;
    snapshot_t state;
    logic [15:0] value;
    begin_case();
    tx_ctrl(1'b0, 1'b0);
    rx_ctrl(1'b1, 1'b0);
    #4us;
    rx_read(RX_STATUS, value);
    if (!value[TRAINING]) fail($sformatf("not training 4 us after train_start (STATUS %h)", value));
    reset_rx();
    rx_read(RX_STATUS, value);
    if (value != 0) fail($sformatf("STATUS %h after reset", value));
    rx_read(RX_SEQ_STATE, value);
    if (value != 0) fail($sformatf("SEQ_STATE %h after reset", value));
    for (int lane = 0; lane < LANES; lane++) begin
      rx_read(lane_reg(lane, LANE_DELAY), value);
      if (value != 16'd64) fail($sformatf("lane %0d DELAY %0d after reset", lane, value));
      rx_read(lane_reg(lane, LANE_TRIM_EVEN), value);
      if (value != 0) fail($sformatf("lane %0d TRIM_EVEN %0d after reset", lane, value));
    end
    // nothing may start again on its own
    #2us;
    rx_read(RX_STATUS, value);
    if (value != 0) fail($sformatf("STATUS %h 2 us after reset", value));
    short_mode = 1'b0;
    track_on = 1'b1;
    train_and_check(1'b0, "after reset", state);
  endtask

  // ref exactly at 625 MHz at a phase against the forwarded clock: clock detect must pass
  task automatic case_word_rx_phase;
    logic [15:0] value;
    begin_case();
    tx_ctrl(1'b0, 1'b0);
    rx_ctrl(1'b1, 1'b0);
    #3us;
    rx_read(RX_STATUS, value);
    if (value[CLOCK_TIMEOUT]) fail($sformatf("clock_timeout at %.0f ps", ref_phase_ps));
    if (!value[TRAINING] && !value[TRAIN_DONE]) fail($sformatf("training stopped (STATUS %h)", value));
  endtask

  task automatic case_word_rx_ppm;
    snapshot_t state;
    begin_case();
    train_and_check(1'b0, $sformatf("TX at %.0f ppm", tx_ppm), state);
  endtask

  task automatic case_word_rx_stopped;
    snapshot_t state;
    begin_case();
    clock_stop = 1'b1;
    train(1'b0, state);
    if (!state.status[CLOCK_TIMEOUT]) fail($sformatf("no clock_timeout (STATUS %h)", state.status));
    if (state.status[LANES_VALID]) fail("lanes_valid set");
    if (state.train_us > 20.0) fail($sformatf("training took %.2f us", state.train_us));
    if (rx_valid) fail("rx_valid set");
  endtask

  task automatic case_all_zero;
    snapshot_t state;
    begin_case();
    tx_force_zero = 8'h20;
    train(1'b0, state);
    if (state.lane_timeout != 8'h20) fail($sformatf("LANE_TIMEOUT %h, not only lane 5", state.lane_timeout));
    if (state.status[CLOCK_TIMEOUT]) fail("clock_timeout");
  endtask

  // Bit errors on lane 2 during a margin check's dwells must show in that lane's ERRORS and nowhere else.
  task automatic margin_check(input string where);
    logic [15:0] value;
    realtime started;
    tx_ctrl(1'b0, short_mode);
    started = $realtime;
    rx_ctrl(1'b0, 1'b1);
    forever begin
      #100ns;
      rx_read(RX_STATUS, value);
      if (value[MARGIN_DONE]) break;
      if ($realtime - started > 10us) begin
        fail($sformatf("%s: no margin_check_done", where));
        break;
      end
    end
    tx_ctrl(1'b1, short_mode);
  endtask

  // ERRORS counts the failed predictions of the check dwell at the trained codes, so the flips are
  // timed to lane 2's first such dwell. A bit sliced about 16 ns after the request reaches the checker
  // after the six flushed words and the marker, inside the compared frame. The frame then fails and the
  // lane searches once more, within its time-out.
  int flips_sent;
  int checks_flipped;
  bit flipping = 1'b0;

  initial forever begin
    @(posedge model.u_rx.sequencer.search_checking[2]);
    if (flipping && checks_flipped < 1) begin
      checks_flipped++;
      #16ns;
      flip_bit[2] = 1'b1;
      flips_sent++;
      #3.2ns;
      flip_bit[2] = 1'b1;
      flips_sent++;
    end
  end

  task automatic case_bit_errors;
    snapshot_t state;
    logic [15:0] value;
    begin_case();
    flips_sent = 0;
    checks_flipped = 0;
    flipping = 1'b1;
    train_and_check(1'b0, "train", state);
    flipping = 1'b0;
    $display("# bit errors: %0d flips, ERRORS %0d", flips_sent, state.errors[2]);
    if (flips_sent == 0) fail("no check dwell on lane 2 to flip bits in");
    if (state.errors[2] == 0) fail($sformatf("no ERRORS on lane 2 after %0d flips", flips_sent));
    if (state.errors[2] > 3 * flips_sent) fail($sformatf("ERRORS %0d on lane 2 from %0d flips", state.errors[2], flips_sent));
    for (int lane = 0; lane < LANES; lane++)
      if (lane != 2 && state.errors[lane] != 0) fail($sformatf("lane %0d ERRORS %0d", lane, state.errors[lane]));
    rx_write_reg(lane_reg(2, LANE_ERRORS), 16'd0);
    rx_read(lane_reg(2, LANE_ERRORS), value);
    if (value != 0) fail($sformatf("ERRORS %0d after the write", value));
  endtask

  // The default code 64 sits half a UI off the pulse, so the marker is unseen there.
  task automatic case_marker_hunt;
    snapshot_t state;
    int base;
    real offset;
    begin_case();
    if (long_delay < 0) begin
      train(1'b0, state);
      expect_trained(state, "baseline");
      if (reason != "") return;
      long_delay = state.delay[0];
      reset_both();
    end
    base = long_delay;
    clock_path_extra_ps = extra_ps(params_delay_ps[base] - params_delay_ps[64] + 50.0);
    train_and_check(1'b0, "shifted", state);
    offset = params_delay_ps[state.delay[0]] - params_delay_ps[64];
    $display("# marker hunt: baseline %0d, extra %.1f ps, trained %0d", base, clock_path_extra_ps, state.delay[0]);
    if (offset < 30.0 && offset > -30.0) fail($sformatf("trained code %0d is only %.1f ps from code 64", state.delay[0], offset));
  endtask

  // Short stack, lane 3 open between lanes 2 and 4, which send the other polynomial.
  task automatic case_open_neighbour;
    snapshot_t state;
    begin_case();
    set_stack(15.0);
    open_data_coil = 8'h08;
    train(1'b1, state);
    if (state.lane_timeout != 8'h08) fail($sformatf("LANE_TIMEOUT %h, not only lane 3", state.lane_timeout));
    if (state.status[CLOCK_TIMEOUT]) fail("clock_timeout");
  endtask

  //--------------------------------------------------------------------------------------------------------
  // tracker known answers on its own instance of the RTL, with a bench ring of exact counts

  localparam real KNOWN_REF_PS = 100.0;
  logic known_ref = 1'b0, known_ring = 1'b0, known_rst_n = 1'b0, known_run = 1'b0;
  logic [8:0] known_k = '0;
  logic [0:0][6:0] known_delay = '0;
  logic [0:0] known_refresh = '0;
  wire known_write;
  wire [0:0] known_write_lane, known_clipped, known_held;
  wire [6:0] known_code;
  wire [15:0] known_count;
  real known_ring_ps = 0.0;
  realtime known_ring_start = 0.0;
  int known_ring_generation = 0;

  tracker #(.LANES(1), .WINDOW(1024), .PERIOD(1030)) known (
    .ref_clk(known_ref), .rst_n(known_rst_n), .ring_clk(known_ring), .run(known_run), .track_k(known_k),
    .delay_now(known_delay), .refresh(known_refresh), .write(known_write), .write_lane(known_write_lane),
    .write_code(known_code), .track_clipped(known_clipped), .held(known_held), .ring_count(known_count)
  );

  bit known_clocks = 1'b0;
  initial forever begin
    wait (known_clocks);
    while (known_clocks) #(KNOWN_REF_PS / 2.0) known_ref = ~known_ref;
  end

  // Ring edges sit on an exact lattice from the start, so a window of 1024 ref cycles holds exactly
  // 1024 * KNOWN_REF_PS / period edges.
  initial forever begin
    int generation, edge_index;
    wait (known_clocks && known_ring_ps > 0.0);
    generation = known_ring_generation;
    edge_index = 1;
    while (known_clocks && generation == known_ring_generation) begin
      realtime next;
      next = known_ring_start + edge_index * known_ring_ps / 2.0;
      if (next > $realtime) #(next - $realtime);
      if (generation == known_ring_generation) known_ring = ~known_ring;
      edge_index++;
    end
  end

  always @(posedge known_ref) if (known_write && known_write_lane[0]) known_delay[0] <= known_code;

  task automatic ring_at(input int count);
    known_ring_ps = 1024.0 * KNOWN_REF_PS / real'(count);
    known_ring_start = $realtime + 0.37 * KNOWN_REF_PS;
    known_ring_generation++;
  endtask

  task automatic known_row(input int c0, f0, f1, k, current, code, clipped, output string result);
    result = "";
    known_run = 1'b0;
    known_rst_n = 1'b0;
    known_k = 9'(k);
    known_delay[0] = 7'(c0);
    ring_at(f0);
    repeat (4) @(posedge known_ref);
    known_rst_n = 1'b1;
    // the ring counter leaves reset two ring edges later
    repeat (4) @(posedge known_ring);
    repeat (4) @(posedge known_ref);
    @(negedge known_ref) known_refresh = 1'b1;
    @(negedge known_ref) known_refresh = 1'b0;
    @(negedge known_held[0]);
    if (known_count != 16'(f0)) result = $sformatf("reference count %0d, not %0d", known_count, f0);
    // the reference is taken; the next window counts f1 from the present code
    known_delay[0] = 7'(current);
    ring_at(f1);
    known_run = 1'b1;
    // the next window ends 1029 + 1024 cycles after the reference; the rule takes at most about 140
    repeat (1030 + 300) @(posedge known_ref);
    if (known_count != 16'(f1) && result == "") result = $sformatf("count %0d, not %0d", known_count, f1);
    if (result == "" && (known_delay[0] != 7'(code) || known_clipped[0] != 1'(clipped)))
      result = $sformatf("c0 %0d f0 %0d f1 %0d k %0d from %0d: code %0d clipped %b, expected %0d %0d",
                         c0, f0, f1, k, current, known_delay[0], known_clipped[0], code, clipped);
    known_run = 1'b0;
  endtask

  string known_result = "";
  int known_rows = 0;
  bit known_finished = 1'b0;

  task automatic run_known_answers;
    string path;
    int fd;
    known_clocks = 1'b1;
    if (!$value$plusargs("tracking=%s", path)) begin
      known_result = "no +tracking file";
    end else begin
      fd = $fopen(path, "r");
      if (fd == 0) known_result = {"cannot open ", path};
      else begin
        int c0, f0, f1, k, current, code, clipped;
        while ($fscanf(fd, "%d %d %d %d %d %d %d", c0, f0, f1, k, current, code, clipped) == 7) begin
          string result;
          known_row(c0, f0, f1, k, current, code, clipped, result);
          known_rows++;
          if (result != "" && known_result == "") known_result = result;
        end
        $fclose(fd);
        if (known_rows == 0 && known_result == "") known_result = "no tracking case read";
      end
    end
    known_clocks = 1'b0;
    known_finished = 1'b1;
  endtask

  task automatic case_tracking_known;
    wait (known_finished);
    if (known_result != "") fail(known_result);
    $display("# tracker known answers: %0d rows", known_rows);
  endtask

  //--------------------------------------------------------------------------------------------------------
  // tracking in the model

  // Waits for the tracker to take its reference after the last code write and for count updates.
  task automatic wait_updates(input int count);
    #(1.7us + 2us * count + 0.3us);
  endtask

  // The ring moves with the RX supply: each lane's code must follow the rule from its trained code.
  task automatic case_tracking_ring_move;
    snapshot_t state;
    logic [15:0] k, f0, f1, value;
    int c0 [LANES], reference [LANES];
    begin_case();
    rx_vdd_v = 0.735;
    train_and_check(1'b0, "0.735 V", state);
    if (reason != "") return;
    for (int lane = 0; lane < LANES; lane++) c0[lane] = state.delay[lane];
    wait_updates(0);
    // Each lane takes f0 from the first count after its own last code write, and a later count at the
    // same supply can be one edge off it, which moves the rule by 0.2 codes. The rule therefore uses
    // the lane's own f0 from the tracker.
    for (int lane = 0; lane < LANES; lane++) reference[lane] = int'(model.u_rx.sequencer.tracking.f0[lane]);
    rx_read(RX_RING_COUNT, f0);
    rx_read(RX_TRACK_K, k);
    #2us;
    rx_vdd_v = 0.665;
    wait_updates(1);
    rx_read(RX_RING_COUNT, f1);
    $display("# ring count %0d at 0.735 V, %0d at 0.665 V, K %0d, lane 0 reference %0d", f0, f1, k, reference[0]);
    if (f1 >= f0) fail($sformatf("ring count %0d at 0.665 V, %0d at 0.735 V", f1, f0));
    for (int lane = 0; lane < LANES; lane++) begin
      int expected;
      expected = rule_code(c0[lane], reference[lane], f1, k[8:0], c0[lane]);
      rx_read(lane_reg(lane, LANE_DELAY), value);
      if (int'(value) != expected)
        fail($sformatf("lane %0d code %0d from %0d, reference %0d, rule %0d", lane, value, c0[lane], reference[lane],
                       expected));
    end
    fast_supply_delay = c0[0];
  endtask

  // code = round((K + c0) f1 / f0 - K) from current, a half away from current, saturated
  function automatic int rule_code(input int c0, f0, f1, k, current);
    longint offset, twice;
    int code;
    offset = longint'(k + c0) * f1 - longint'(k + current) * f0;
    twice = 2 * (offset < 0 ? -offset : offset);
    if (twice < f0) return current;
    code = current + (offset > 0 ? 1 : -1) * int'((twice + f0) / (2 * f0));
    return code < 0 ? 0 : code > 127 ? 127 : code;
  endfunction

  // The search keeps the code nearer 64 of two a UI apart, so the code nearest an end that training can
  // give is about half a UI from 64. We take the first code from the end whose lobe a UI away lies at
  // least END_MARGIN codes further from 64, counted in the even clock's table, because the steps
  // alternate light and heavy and the search probes the even slicer. A wider margin would leave the low
  // end's code above the tracker's move over the supply range, and nothing would clip.
  localparam int END_MARGIN = 2;

  function automatic int end_target(input bit high);
    for (int step = 1; step < 64; step++) begin
      int code, partner;
      code = high ? 127 - step : step;
      partner = code_at(params_delay_ps[code] + (high ? -100.0 : 100.0));
      if (high ? code + partner <= 128 - END_MARGIN : code + partner >= 128 + END_MARGIN) return code;
    end
    return -1;
  endfunction

  // Trained near one end of the range, the supply then pushes the code past it. The lobe is moved by the
  // table's delay between a code trained at the same supply and the target. A tracked code would not do,
  // because it carries the tracker's own error of a few codes.
  task automatic case_tracking_end(input bit high);
    snapshot_t state;
    int base, target;
    int c0 [LANES], reference [LANES];
    logic [15:0] k, f1;
    begin_case();
    rx_vdd_v = high ? 0.665 : 0.735;
    base = high ? -1 : fast_supply_delay;
    if (base < 0) begin
      train(1'b0, state);
      expect_trained(state, "baseline");
      if (reason != "") return;
      base = state.delay[0];
      reset_both();
    end
    target = end_target(high);
    if (target < 0) begin
      fail("no code near the end has its lobe a UI away further from 64");
      return;
    end
    clock_path_extra_ps = extra_ps(params_delay_ps[base] - params_delay_ps[target]);
    train_and_check(1'b0, "shifted", state);
    if (reason != "") return;
    $display("# tracking %s end: from %0d, extra %.1f ps, trained %0d for %0d", high ? "high" : "low", base,
             clock_path_extra_ps, state.delay[0], target);
    for (int lane = 0; lane < LANES; lane++)
      if (state.delay[lane] > target + 2 || state.delay[lane] < target - 2)
        fail($sformatf("lane %0d trained at %0d, not at %0d", lane, state.delay[lane], target));
    if (reason != "") return;
    wait_updates(1);
    for (int lane = 0; lane < LANES; lane++) begin
      c0[lane] = state.delay[lane];
      reference[lane] = int'(model.u_rx.sequencer.tracking.f0[lane]);
    end
    rx_read(RX_TRACK_K, k);
    rx_vdd_v = high ? 0.735 : 0.665;
    wait_updates(2);
    rx_read(RX_RING_COUNT, f1);
    read_state(state);

    // A lane clips once the rule asks for half a step past the end; a lane trained a code further
    // from the end than the supply move reaches stops short of it, on the rule's code.
    for (int lane = 0; lane < LANES; lane++) begin
      longint past;
      bit clips;
      past = high ? longint'(k[8:0] + c0[lane]) * f1 - longint'(k[8:0] + 127) * reference[lane]
                  : longint'(k[8:0]) * reference[lane] - longint'(k[8:0] + c0[lane]) * f1;
      clips = 2 * past >= reference[lane];
      if (clips && (state.delay[lane] != (high ? 7'd127 : 7'd0) || !state.track_clipped[lane]))
        fail($sformatf("lane %0d code %0d, TRACK_CLIPPED %h, where the rule passes the end", lane,
                       state.delay[lane], state.track_clipped));
      if (!clips && (int'(state.delay[lane]) != rule_code(c0[lane], reference[lane], f1, k[8:0], c0[lane])
                     || state.track_clipped[lane]))
        fail($sformatf("lane %0d code %0d, TRACK_CLIPPED %h, where the rule gives %0d", lane, state.delay[lane],
                       state.track_clipped, rule_code(c0[lane], reference[lane], f1, k[8:0], c0[lane])));
    end
    if (state.track_clipped == '0) fail("no lane reached the end of the line");
  endtask

  // After a code write by a margin check or a retrain, the next tracking updates must leave the code be.
  // The path grows that the ring cannot see, one step more each time, until a margin check moves a code.
  // With a clipped height every probed code passes inside the plateau and none passes a few steps
  // beyond it, so only the step at which the code leaves the plateau moves it.
  task automatic case_margin_tracking;
    snapshot_t state;
    int trained [LANES];
    int after [LANES];
    logic [7:0] moved;
    begin_case();
    train_and_check(1'b0, "train", state);
    if (reason != "") return;
    wait_updates(1);
    for (int lane = 0; lane < LANES; lane++) trained[lane] = state.delay[lane];
    moved = '0;
    for (int shift = 1; shift <= 40 && moved == '0; shift++) begin
      clock_path_extra_ps = shift * step_ps();
      margin_check("margin");
      read_state(state);
      for (int lane = 0; lane < LANES; lane++) begin
        after[lane] = state.delay[lane];
        if (after[lane] != trained[lane]) moved[lane] = 1'b1;
      end
    end
    $display("# margin check: lanes %h moved, lane 0 from %0d to %0d at %.1f ps", moved, trained[0], after[0],
             clock_path_extra_ps);
    if (moved == '0) fail("no margin check moved a code");
    wait_updates(2);
    read_state(state);
    for (int lane = 0; lane < LANES; lane++)
      if (state.delay[lane] != after[lane])
        fail($sformatf("lane %0d moved from %0d to %0d after the margin check", lane, after[lane], state.delay[lane]));
  endtask

  task automatic case_mode_change_tracking;
    snapshot_t state;
    int trained [LANES];
    begin_case();
    train_and_check(1'b0, "long", state);
    if (reason != "") return;
    wait_updates(1);
    // the short stack retrains five steps away from the long stack's codes
    set_stack(15.0);
    clock_path_extra_ps = 5.0 * step_ps();
    train_and_check(1'b1, "short", state);
    if (reason != "") return;
    for (int lane = 0; lane < LANES; lane++) trained[lane] = state.delay[lane];
    wait_updates(2);
    read_state(state);
    for (int lane = 0; lane < LANES; lane++)
      if (state.delay[lane] != trained[lane])
        fail($sformatf("lane %0d moved from %0d to %0d after the mode change", lane, trained[lane], state.delay[lane]));
  endtask

  //--------------------------------------------------------------------------------------------------------

  // The model sets up its clocks from the knobs at time 0, so each clock case runs in its own process.
  initial begin
    string path, name;
    real value;
    if (!$value$plusargs("group=%s", group)) $fatal(1, "no +group");
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params");
    params_path = path;
    if ($value$plusargs("tx_ppm=%f", value)) tx_ppm = value;
    if ($value$plusargs("ref_phase_ps=%f", value)) ref_phase_ps = value;
    read_params(path);
    defaults();

    if (group == "ff") begin
      case_cal_codes();
    end else if (group == "clock") begin
      if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case");
      if (name.substr(0, 13) == "word_rx_phase_") case_word_rx_phase();
      else case_word_rx_ppm();
      report(name);
    end else if (group == "tt") begin
      fork
        run_known_answers();
      join_none
      // Loops keep one copy of each case in the compiled bench.
      for (int short_stack = 0; short_stack < 2; short_stack++) begin
        case_train(1'(short_stack));
        report(short_stack != 0 ? "train_short" : "train_long");
      end
      for (int lane = 0; lane < LANES; lane++) begin
        case_open_data_coil(lane);
        report($sformatf("open_data_coil_%0d", lane));
      end
      case_open_clock_coil();           report("open_clock_coil_noise");
      case_cal_fail();                  report("cal_fail_one_slicer");
      for (int order = 0; order < 4; order++) begin
        case_mode_change(order % 2 == 0, order < 2 ? 0.0 : 20.0);
        report({"mode_change_", order % 2 == 0 ? "tx" : "rx", "_first", order < 2 ? "" : "_20us"});
      end
      case_rx_reset_mission();          report("rx_reset_mission");
      case_reset_mid_search();          report("reset_mid_search");
      case_word_rx_stopped();           report("word_rx_stopped");
      case_all_zero();                  report("all_zero_lane");
      case_bit_errors();                report("bit_errors");
      case_marker_hunt();               report("marker_hunt");
      case_open_neighbour();            report("open_coil_neighbour_short");
      case_tracking_known();            report("tracking_known_answers");
      case_tracking_ring_move();        report("tracking_ring_move");
      for (int high = 0; high < 2; high++) begin
        case_tracking_end(1'(high));
        report(high != 0 ? "tracking_high_end" : "tracking_low_end");
      end
      case_margin_tracking();           report("margin_check_tracking");
      case_mode_change_tracking();      report("mode_change_tracking");
    end else begin
      $fatal(1, "unknown group %s", group);
    end

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end
endmodule
