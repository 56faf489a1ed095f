`timescale 1ps/1fs
// Replica ring count and mission-mode tracking of the lanes' delay codes.
// A Gray counter on ring_clk is read from ref over 1024 ref cycles, a new window every 2 us. Every write of a
// lane's delay code by anything but the tracker restarts the window, and at its end the lane takes f0 from
// that count with c0, its code then; until then the lane is held. When run is high, each window's count f1
// moves every referenced lane towards c1 = (K + c0) f1/f0 - K once the code is half a step off, one step a
// ref cycle, saturating at 0 and 127 with track_clipped.
module tracker #(
  parameter int LANES = 8,
  parameter int WINDOW = 1024,
  parameter int PERIOD = 1250
) (
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic                  ring_clk,
  input  logic                  run,
  input  logic [8:0]            track_k,
  input  logic [LANES-1:0][6:0] delay_now,
  input  logic [LANES-1:0]      refresh,        // a delay code was written by training or software
  output logic                  write,
  output logic [LANES-1:0]      write_lane,     // one-hot with write
  output logic [6:0]            write_code,
  output logic [LANES-1:0]      track_clipped,
  output logic [LANES-1:0]      held,           // waiting for f0
  output logic [15:0]           ring_count
);
  localparam int LANE_BITS = LANES > 1 ? $clog2(LANES) : 1;

  // ring side
  logic        ring_rst_n;
  logic [15:0] ring_binary, ring_gray;

  sync_bit ring_reset (.clk(ring_clk), .rst_n(rst_n), .d(1'b1), .q(ring_rst_n));

  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      ring_binary <= '0;
      ring_gray   <= '0;
    end else begin
      ring_binary <= ring_binary + 1'b1;
      ring_gray   <= (ring_binary + 1'b1) ^ ((ring_binary + 1'b1) >> 1);
    end

  // into ref
  logic [15:0] gray_meta, gray_sync, sampled, window_start;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= ring_gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int position = 0; position < 16; position++) sampled[position] = ^(gray_sync >> position);

  // windows
  logic [10:0] cycle;
  logic        count_valid;
  logic        window_end;
  logic [LANES-1:0] referenced;

  assign window_end = cycle == 11'(WINDOW - 1);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      cycle        <= '0;
      window_start <= '0;
      ring_count   <= '0;
      count_valid  <= 1'b0;
    end else begin
      count_valid <= 1'b0;
      if (refresh != '0 || cycle == 11'(PERIOD - 1)) begin
        cycle        <= '0;
        window_start <= sampled;
      end else begin
        cycle <= cycle + 1'b1;
      end
      if (window_end) begin
        ring_count  <= sampled - window_start;
        count_valid <= 1'b1;
      end
    end

  // references
  logic [LANES-1:0][15:0] f0;
  logic [LANES-1:0][6:0]  c0;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      held       <= '0;
      referenced <= '0;
      f0         <= '0;
      c0         <= '0;
    end else begin
      for (int lane = 0; lane < LANES; lane++)
        if (refresh[lane]) begin
          held[lane]       <= 1'b1;
          referenced[lane] <= 1'b0;
        end else if (window_end && held[lane]) begin
          held[lane]       <= 1'b0;
          referenced[lane] <= 1'b1;
          f0[lane]         <= sampled - window_start;
          c0[lane]         <= delay_now[lane];
        end
    end

  // rule engine, one lane after another
  typedef enum logic [2:0] {IDLE, LOAD, MULTIPLY, DECIDE, STEP, NEXT} state_t;
  state_t state;

  logic [LANE_BITS-1:0] lane;
  logic [15:0]          f1;
  logic [9:0]           scale_new, scale_now;   // K + c0, K + current
  logic [3:0]           bit_index;
  logic signed [31:0]   offset;                 // ((K + c0) f1 - (K + current) f0), in f0 units of a step
  logic signed [31:0]   f0_lane;
  logic [6:0]           current;
  logic                 up;

  logic signed [31:0]   term;

  assign f0_lane    = 32'(f0[lane]);
  assign term       = (scale_new[bit_index] ? 32'(f1) << bit_index : 32'd0) -
                      (scale_now[bit_index] ? f0_lane <<< bit_index : 32'sd0);
  assign write_code = current;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      lane          <= '0;
      f1            <= '0;
      scale_new     <= '0;
      scale_now     <= '0;
      bit_index     <= '0;
      offset        <= '0;
      current       <= '0;
      up            <= 1'b0;
      write         <= 1'b0;
      write_lane    <= '0;
      track_clipped <= '0;
    end else begin
      write      <= 1'b0;
      write_lane <= '0;
      for (int other = 0; other < LANES; other++)
        if (refresh[other]) track_clipped[other] <= 1'b0;

      if (!run) begin
        state <= IDLE;
      end else case (state)
        IDLE:
          if (count_valid) begin
            f1    <= ring_count;
            lane  <= '0;
            state <= LOAD;
          end

        LOAD:
          if (!referenced[lane] || held[lane] || refresh[lane] || f0[lane] == '0) begin
            state <= NEXT;
          end else begin
            current   <= delay_now[lane];
            scale_new <= 10'(track_k) + 10'(c0[lane]);
            scale_now <= 10'(track_k) + 10'(delay_now[lane]);
            offset    <= '0;
            bit_index <= '0;
            state     <= MULTIPLY;
          end

        // shift and add, one bit of each scale a cycle
        MULTIPLY: begin
          offset    <= offset + term;
          bit_index <= bit_index + 1'b1;
          if (bit_index == 4'd9) state <= DECIDE;
        end

        DECIDE: begin
          up    <= offset > 0;
          state <= STEP;
        end

        // half a step off moves the code, and each step takes a whole step off the offset
        STEP:
          if (refresh[lane]) begin
            state <= NEXT;
          end else if (up ? 2 * offset >= f0_lane : 2 * offset <= -f0_lane) begin
            if (up ? current == 7'd127 : current == 7'd0) begin
              track_clipped[lane] <= 1'b1;
              state               <= NEXT;
            end else begin
              current          <= up ? current + 1'b1 : current - 1'b1;
              offset           <= up ? offset - f0_lane : offset + f0_lane;
              write            <= 1'b1;
              write_lane[lane] <= 1'b1;
            end
          end else begin
            state <= NEXT;
          end

        NEXT:
          if (32'(lane) == LANES - 1) state <= IDLE;
          else begin
            lane  <= lane + 1'b1;
            state <= LOAD;
          end

        default: state <= IDLE;
      endcase
    end
endmodule
