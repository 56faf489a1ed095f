`timescale 1ps/1fs
// Offset calibration of all sixteen slicers at once, with the slicer inputs muted.
// Each slicer runs a 6-bit sign-magnitude SAR from code 0, one count dwell a step, and a step decides by the
// majority of the dwell's 32 samples: the first step sets the sign, and the next five try magnitude bits 16
// down to 1, each kept while the output still repeats the sign decision. A slicer still one-sided at full
// scale, or a lane that never answers a dwell, sets cal_fail.
module offset_cal #(
  parameter int LANES = 8,
  parameter int SETTLE = 16,         // ref cycles after muting before the first dwell
  parameter int DWELL_LIMIT = 120    // ref cycles a lane may take to answer a dwell
) (
  input  logic                   ref_clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   stop,
  output logic                   done,
  output logic                   cal_mute,

  output logic                   dwell_start,
  input  logic [LANES-1:0]       dwell_done,
  input  logic [LANES-1:0][5:0]  ones_even,
  input  logic [LANES-1:0][5:0]  ones_odd,

  output logic                   trim_we,
  output logic [LANES-1:0][5:0]  trim_even,     // two's complement
  output logic [LANES-1:0][5:0]  trim_odd,
  output logic [2*LANES-1:0]     cal_fail       // bit 2i even, 2i+1 odd slicer of lane i
);
  localparam int SLICERS = 2 * LANES;
  localparam int MAJORITY = 17;

  typedef enum logic [2:0] {IDLE, SETTLING, WRITE, ASK, WAIT, FINISH} state_t;
  state_t state;

  logic [2:0]             step;
  logic [7:0]             timer;
  logic [SLICERS-1:0]     negative;
  logic [SLICERS-1:0][4:0] magnitude;
  logic [LANES-1:0]       pending;
  logic [LANES-1:0]       lost;
  logic [SLICERS-1:0]     decision;

  // slicer s is lane s/2, even when s is even
  always_comb
    for (int s = 0; s < SLICERS; s++)
      decision[s] = (s % 2 == 0) ? ones_even[s/2] >= 6'(MAJORITY) : ones_odd[s/2] >= 6'(MAJORITY);

  // the magnitude bit under trial, kept while the output still repeats the sign decision
  logic [4:0]         trial;
  logic [SLICERS-1:0] one_sided;

  assign trial     = 5'd16 >> (step - 3'd1);
  assign one_sided = decision ~^ ~negative;

  // sign-magnitude to two's complement; a negative zero is written as 0
  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      trim_even[lane] = negative[2*lane]   ? 6'(-{1'b0, magnitude[2*lane]})   : {1'b0, magnitude[2*lane]};
      trim_odd[lane]  = negative[2*lane+1] ? 6'(-{1'b0, magnitude[2*lane+1]}) : {1'b0, magnitude[2*lane+1]};
    end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      step        <= '0;
      timer       <= '0;
      negative    <= '0;
      magnitude   <= '0;
      pending     <= '0;
      lost        <= '0;
      cal_fail    <= '0;
      cal_mute    <= 1'b0;
      done        <= 1'b0;
      dwell_start <= 1'b0;
      trim_we     <= 1'b0;
    end else begin
      done        <= 1'b0;
      dwell_start <= 1'b0;
      trim_we     <= 1'b0;

      if (stop) begin
        state    <= IDLE;
        cal_mute <= 1'b0;
      end else case (state)
        IDLE:
          if (start) begin
            state     <= SETTLING;
            cal_mute  <= 1'b1;
            step      <= '0;
            timer     <= '0;
            negative  <= '0;
            magnitude <= '0;
            lost      <= '0;
            cal_fail  <= '0;
          end

        SETTLING: begin
          timer <= timer + 1'b1;
          if (timer == 8'(SETTLE - 1)) state <= WRITE;
        end

        WRITE: begin
          trim_we <= 1'b1;
          state   <= ASK;
        end

        // one cycle after the write, so the dwell's flush starts on the new codes
        ASK: begin
          dwell_start <= 1'b1;
          pending     <= ~lost;
          timer       <= '0;
          state       <= WAIT;
        end

        WAIT: begin
          timer   <= timer + 1'b1;
          pending <= pending & ~dwell_done;
          if ((pending & ~dwell_done) == '0 || timer == 8'(DWELL_LIMIT - 1)) begin
            lost <= lost | (pending & ~dwell_done);
            for (int s = 0; s < SLICERS; s++) begin
              if ((pending[s/2] && !dwell_done[s/2]) || lost[s/2]) begin
                cal_fail[s]  <= 1'b1;
                negative[s]  <= 1'b0;
                magnitude[s] <= '0;
              end else if (step == 3'd0) begin
                // the sign: a one at code 0 means the threshold sits low, so the code goes positive
                negative[s]  <= !decision[s];
                magnitude[s] <= 5'd16;
              end else begin
                if (!one_sided[s]) magnitude[s] <= (magnitude[s] & ~trial) | (trial >> 1);
                else               magnitude[s] <= magnitude[s] | (trial >> 1);
                if (step == 3'd5 && one_sided[s] && magnitude[s] == 5'd31) cal_fail[s] <= 1'b1;
              end
            end
            step  <= step + 1'b1;
            if (step == 3'd5) state <= FINISH;
            else              state <= WRITE;
          end
        end

        FINISH: begin
          trim_we  <= 1'b1;
          cal_mute <= 1'b0;
          done     <= 1'b1;
          state    <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
endmodule
