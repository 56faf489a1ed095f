`timescale 1ps/1fs
// Training sequencer of the RX die, on ref so that a dead forwarded clock cannot stop its time-outs.
// train_start runs clock detect, offset calibration, the lanes' peak searches, word alignment and deskew,
// and the ring reference, each step with its own time-out, and ends in mission mode even after time-outs.
// In mission mode the tracker moves the delay codes, a margin check probes and recentres every trained lane,
// and a change of distance mode reruns the search and alignment.
module train_sequencer #(
  parameter int LANES = 8,
  parameter int CLOCK_CYCLES = 625,      // 1 us of ref
  parameter int CAL_CYCLES = 625,        // 1 us
  parameter int SEARCH_CYCLES = 8750,    // 14 us
  parameter int ALIGN_CYCLES = 1250,     // 2 us
  parameter int RING_CYCLES = 1250,      // 2 us
  parameter int MARGIN_CYCLES = 1250     // 2 us
) (
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic                  word_clk,
  input  logic                  ring_clk,

  // control fields
  input  logic                  train_start,
  input  logic                  margin_check,
  input  logic                  distance_mode,
  input  logic                  track_enable,
  input  logic [8:0]            track_k,

  // lane codes as the registers hold them, and software writes of the delay codes
  input  logic [LANES-1:0][6:0] delay_now,
  input  logic [LANES-1:0][3:0] skew_now,
  input  logic [LANES-1:0][5:0] trim_even_now,
  input  logic [LANES-1:0][5:0] trim_odd_now,
  input  logic [LANES-1:0][5:0] height_now,
  input  logic [LANES-1:0]      delay_written,

  // register writes by training and tracking
  output logic [LANES-1:0]      delay_we,
  output logic [LANES-1:0][6:0] delay_code,
  output logic [LANES-1:0]      skew_we,
  output logic [LANES-1:0][3:0] skew_code,
  output logic [LANES-1:0]      trim_we,
  output logic [LANES-1:0][5:0] trim_even,
  output logic [LANES-1:0][5:0] trim_odd,
  output logic [LANES-1:0]      height_we,
  output logic [LANES-1:0][5:0] height,

  // lanes
  output logic                  cal_mute,
  output logic [LANES-1:0]      dwell_req,
  output logic [LANES-1:0]      dwell_count,
  input  logic [LANES-1:0]      dwell_ack,
  input  logic [LANES-1:0][5:0] ones_even,
  input  logic [LANES-1:0][5:0] ones_odd,
  input  logic [LANES-1:0][7:0] errors_even,
  input  logic [LANES-1:0][7:0] errors_odd,
  input  logic [LANES-1:0]      marker_seen,
  input  logic [LANES-1:0]      frame_good,
  output logic [LANES-1:0][8:0] errors_add,    // failed predictions of a dwell at the trained codes
  output logic [LANES-1:0]      align_en,
  input  logic [LANES-1:0]      aligned,
  output logic                  deskew_enable,
  output logic [LANES-1:0]      deskew_mask,
  input  logic                  deskewed,

  // status
  output logic                  train_done,
  output logic                  training,
  output logic                  clock_timeout,
  output logic                  lanes_valid,
  output logic                  margin_check_done,
  output logic [LANES-1:0]      lane_timeout,
  output logic [LANES-1:0]      height_clipped,
  output logic [LANES-1:0]      track_clipped,
  output logic [2*LANES-1:0]    cal_fail,
  output logic [3:0]            seq_state,
  output logic [15:0]           ring_count,
  output logic                  rx_valid
);
  typedef enum logic [3:0] {
    IDLE = 4'd0, CLOCK = 4'd1, CAL = 4'd2, SEARCH = 4'd3, ALIGN = 4'd4, RING = 4'd5, MISSION = 4'd6, MARGIN = 4'd7
  } state_t;
  state_t state;

  logic [13:0] timer;
  logic        entered;
  logic        mode_seen;

  assign seq_state = state;
  assign training  = state == CLOCK || state == CAL || state == SEARCH || state == ALIGN || state == RING;

  // clock detect
  logic clock_present;

  clock_detect detect (
    .ref_clk, .rst_n, .word_clk,
    .enable  (state == CLOCK),
    .present (clock_present)
  );

  // offset calibration
  logic                  cal_start, cal_stop, cal_done, cal_dwell_start, cal_trim_we;
  logic [LANES-1:0][5:0] cal_trim_even, cal_trim_odd;
  logic [LANES-1:0]      dwell_done;
  logic [2*LANES-1:0]    calibration_fail;

  offset_cal #(.LANES(LANES)) calibration (
    .ref_clk, .rst_n,
    .start       (cal_start),
    .stop        (cal_stop),
    .done        (cal_done),
    .cal_mute,
    .dwell_start (cal_dwell_start),
    .dwell_done,
    .ones_even,
    .ones_odd,
    .trim_we     (cal_trim_we),
    .trim_even   (cal_trim_even),
    .trim_odd    (cal_trim_odd),
    .cal_fail    (calibration_fail)
  );

  // a calibration cut short by its time-out fails every slicer
  logic cal_timeout;
  assign cal_fail = calibration_fail | {2*LANES{cal_timeout}};

  // peak searches, one a lane
  logic                  search_start, margin_start;
  logic [LANES-1:0]      search_enable, search_busy, search_locked, search_write, search_height_write;
  logic [LANES-1:0]      search_dwell_start, search_clipped, search_checking;
  logic [LANES-1:0][6:0] search_delay;
  logic [LANES-1:0][3:0] search_skew;
  logic [LANES-1:0][5:0] search_trim_even, search_trim_odd, search_height;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    peak_search search (
      .ref_clk, .rst_n,
      .enable         (search_enable[lane]),
      .start          (search_start),
      .margin_start   (margin_start),
      .busy           (search_busy[lane]),
      .locked         (search_locked[lane]),
      .checking       (search_checking[lane]),
      .delay_now      (delay_now[lane]),
      .skew_now       (skew_now[lane]),
      .trim_even_now  (trim_even_now[lane]),
      .trim_odd_now   (trim_odd_now[lane]),
      .height_now     (height_now[lane]),
      .write          (search_write[lane]),
      .delay_code     (search_delay[lane]),
      .skew_code      (search_skew[lane]),
      .trim_even      (search_trim_even[lane]),
      .trim_odd       (search_trim_odd[lane]),
      .height_write   (search_height_write[lane]),
      .height         (search_height[lane]),
      .height_clipped (search_clipped[lane]),
      .dwell_start    (search_dwell_start[lane]),
      .dwell_done     (dwell_done[lane]),
      .errors_even    (errors_even[lane]),
      .errors_odd     (errors_odd[lane]),
      .marker_seen    (marker_seen[lane]),
      .frame_good     (frame_good[lane])
    );
  end

  // tracker
  logic                  track_write;
  logic [LANES-1:0]      track_lane, track_held, refresh;
  logic [6:0]            track_code;

  assign refresh = search_write | delay_written;

  tracker #(.LANES(LANES)) tracking (
    .ref_clk, .rst_n, .ring_clk,
    .run           (state == MISSION && track_enable),
    .track_k,
    .delay_now,
    .refresh,
    .write         (track_write),
    .write_lane    (track_lane),
    .write_code    (track_code),
    .track_clipped,
    .held          (track_held),
    .ring_count
  );

  // dwell handshakes: a toggle out, a toggle back
  logic [LANES-1:0] ack_seen;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      dwell_req   <= '0;
      dwell_count <= '0;
      ack_seen    <= '0;
    end else begin
      ack_seen <= dwell_ack;
      for (int lane = 0; lane < LANES; lane++)
        if (state == CAL ? cal_dwell_start : search_dwell_start[lane]) begin
          dwell_req[lane]   <= !dwell_req[lane];
          dwell_count[lane] <= state == CAL;
        end
    end
  assign dwell_done = dwell_ack ^ ack_seen;

  // register writes
  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      delay_we[lane]   = search_write[lane] || (track_write && track_lane[lane]);
      delay_code[lane] = search_write[lane] ? search_delay[lane] : track_code;
      skew_we[lane]    = search_write[lane];
      skew_code[lane]  = search_skew[lane];
      trim_we[lane]    = search_write[lane] || cal_trim_we;
      trim_even[lane]  = search_write[lane] ? search_trim_even[lane] : cal_trim_even[lane];
      trim_odd[lane]   = search_write[lane] ? search_trim_odd[lane] : cal_trim_odd[lane];
      height_we[lane]  = search_height_write[lane];
      height[lane]     = search_height[lane];
    end

  // steps
  logic timed_out;
  assign timed_out = timer == 14'd0;
  assign cal_start    = state == CAL && entered;
  assign search_start = state == SEARCH && entered;
  assign margin_start = state == MARGIN && entered;
  assign cal_stop     = state != CAL || (!entered && timed_out);

  always_comb
    for (int lane = 0; lane < LANES; lane++)
      search_enable[lane] = (state == SEARCH || state == MARGIN) && !lane_timeout[lane];

  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      align_en[lane]   = state == ALIGN && !lane_timeout[lane];
      errors_add[lane] = dwell_done[lane] && search_checking[lane] ? 9'(errors_even[lane]) + 9'(errors_odd[lane]) : '0;
    end

  // deskew once every lane still in training has its word; deskewed is trusted only after lane_deskew has
  // seen the enable, because it still shows the last training's result until then
  logic [3:0] deskew_cycles;

  assign deskew_mask   = ~lane_timeout;
  assign deskew_enable = state == ALIGN && !entered && (aligned | lane_timeout) == '1 && lane_timeout != '1;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)              deskew_cycles <= '0;
    else if (!deskew_enable) deskew_cycles <= '0;
    else if (deskew_cycles != 4'hf) deskew_cycles <= deskew_cycles + 1'b1;

  assign height_clipped = search_clipped;
  assign lanes_valid    = state == MISSION && !clock_timeout && deskewed && lane_timeout != '1;
  assign rx_valid       = lanes_valid;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state             <= IDLE;
      timer             <= '0;
      entered           <= 1'b0;
      mode_seen         <= 1'b0;
      train_done        <= 1'b0;
      clock_timeout     <= 1'b0;
      margin_check_done <= 1'b0;
      lane_timeout      <= '0;
      cal_timeout       <= 1'b0;
    end else begin
      entered <= 1'b0;
      if (!timed_out) timer <= timer - 1'b1;

      if (train_start) begin
        state             <= CLOCK;
        timer             <= 14'(CLOCK_CYCLES);
        entered           <= 1'b1;
        mode_seen         <= distance_mode;
        train_done        <= 1'b0;
        clock_timeout     <= 1'b0;
        margin_check_done <= 1'b0;
        lane_timeout      <= '0;
        cal_timeout       <= 1'b0;
      end else if (train_done && !clock_timeout && distance_mode != mode_seen &&
                   (state == SEARCH || state == ALIGN || state == RING || state == MISSION || state == MARGIN)) begin
        // a new stack distance: search and align again
        state        <= SEARCH;
        timer        <= 14'(SEARCH_CYCLES);
        entered      <= 1'b1;
        mode_seen    <= distance_mode;
        train_done   <= 1'b0;
        lane_timeout <= '0;
      end else case (state)
        CLOCK:
          if (clock_present) begin
            state   <= CAL;
            timer   <= 14'(CAL_CYCLES);
            entered <= 1'b1;
          end else if (timed_out) begin
            // nothing can train without the forwarded clock
            clock_timeout <= 1'b1;
            train_done    <= 1'b1;
            state         <= MISSION;
          end

        CAL:
          if (cal_done || (!entered && timed_out)) begin
            cal_timeout <= !cal_done;
            state       <= SEARCH;
            timer       <= 14'(SEARCH_CYCLES);
            entered     <= 1'b1;
          end

        SEARCH:
          if (!entered && (timed_out || (search_busy == '0 && search_locked == '1))) begin
            lane_timeout <= lane_timeout | ~search_locked;
            state        <= ALIGN;
            timer        <= 14'(ALIGN_CYCLES);
            entered      <= 1'b1;
          end

        ALIGN:
          if (!entered && deskew_cycles == 4'hf && deskewed) begin
            state   <= RING;
            timer   <= 14'(RING_CYCLES);
            entered <= 1'b1;
          end else if (!entered && timed_out) begin
            lane_timeout <= lane_timeout | ~aligned;
            state        <= RING;
            timer        <= 14'(RING_CYCLES);
            entered      <= 1'b1;
          end

        RING:
          if (!entered && (track_held == '0 || timed_out)) begin
            train_done <= 1'b1;
            state      <= MISSION;
          end

        MISSION:
          if (margin_check && !clock_timeout) begin
            margin_check_done <= 1'b0;
            state             <= MARGIN;
            timer             <= 14'(MARGIN_CYCLES);
            entered           <= 1'b1;
          end

        MARGIN:
          if (!entered && (search_busy == '0 || timed_out)) begin
            margin_check_done <= 1'b1;
            state             <= MISSION;
          end

        default: ;
      endcase
    end
endmodule
