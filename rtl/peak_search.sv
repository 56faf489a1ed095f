`timescale 1ps/1fs
// Pulse-peak search of one lane on its lane_rx's check dwells.
// After a marker hunt over every eighth delay code, the pulse height is measured at every eighth code and then
// at every code from 7 below to 7 above the best run, each time by a 5-step threshold search that moves the
// even slicer's trim away from its calibrated code, on the side with more room, until errors appear. The phase
// goes to the centre of the highest run of equal heights; of two such runs we keep the one that reaches nearer
// code 64, the odd slicer's skew is set by the same probe, and the search repeats only when the frame fails at
// the chosen codes with the calibrated thresholds. A margin check probes the lane's code and its two neighbours
// for one dwell each and keeps the one with the fewest errors.
module peak_search (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enable,           // level; low stops the search at once
  input  logic        start,
  input  logic        margin_start,
  output logic        busy,
  output logic        locked,           // the last search or margin check ended on a good frame
  output logic        checking,         // the dwell under way is at the chosen codes and calibrated thresholds

  // codes as the registers hold them now
  input  logic [6:0]  delay_now,
  input  logic [3:0]  skew_now,
  input  logic [5:0]  trim_even_now,
  input  logic [5:0]  trim_odd_now,
  input  logic [5:0]  height_now,

  // codes to write
  output logic        write,
  output logic [6:0]  delay_code,
  output logic [3:0]  skew_code,
  output logic [5:0]  trim_even,
  output logic [5:0]  trim_odd,
  output logic        height_write,
  output logic [5:0]  height,
  output logic        height_clipped,

  // check dwells
  output logic        dwell_start,
  input  logic        dwell_done,
  input  logic [7:0]  errors_even,
  input  logic [7:0]  errors_odd,
  input  logic        marker_seen,
  input  logic        frame_good
);
  typedef enum logic [2:0] {HUNT, COARSE, FINE, SKEW_COARSE, SKEW_FINE, CHECK, MARGIN} phase_t;
  typedef enum logic [2:0] {IDLE, SET, STORED, WAIT, CLOSE} state_t;

  phase_t     phase;
  state_t     state;

  logic signed [6:0] cal_even, cal_odd;
  logic       ones_side_even, ones_side_odd;

  // sweep position: a delay code, or skew + 8 in the skew sweep
  logic [6:0] position, last_position, stride, centre_target;
  logic [2:0] bit_index;
  logic [4:0] result;

  // runs of equal height
  logic       run_valid, run_clipped;
  logic [5:0] run_height;
  logic [6:0] run_first, run_last;
  logic       best_valid, best_clipped;
  logic [5:0] best_height;
  logic [6:0] best_first, best_last;

  // A run of the coarse sweep as high and as near code 64 as the best. Two lobes a UI apart can tie there,
  // so the fine sweep measures both.
  logic       rival_valid;
  logic [6:0] rival_first, rival_last;

  // a clipped coarse run, whose inner codes the fine sweep takes as clipped without a probe
  logic       span_clipped;
  logic [5:0] span_height;
  logic [6:0] span_first, span_last;

  logic [6:0] chosen_delay;
  logic [6:0] hunt_start;
  logic       leading;
  logic [6:0] sweep_start;
  logic [15:0][5:0] coarse_height;
  logic [15:0]      coarse_clipped;
  logic [6:0] margin_centre;
  logic [1:0] margin_index;
  logic [7:0] margin_best_errors;
  logic [6:0] margin_best_code;

  // probe threshold, signed and saturating
  function automatic logic [5:0] probe_trim(input logic signed [6:0] calibrated, input logic ones, input logic [5:0] step);
    logic signed [7:0] value;
    value = ones ? 8'(calibrated) + 8'(step) : 8'(calibrated) - 8'(step);
    if (value > 8'sd31) value = 8'sd31;
    if (value < -8'sd31) value = -8'sd31;
    return value[5:0];
  endfunction

  function automatic logic [5:0] applied_step(input logic signed [6:0] calibrated, input logic ones, input logic [5:0] step);
    logic signed [6:0] trim;
    trim = 7'(signed'(probe_trim(calibrated, ones, step)));
    return ones ? 6'(trim - calibrated) : 6'(calibrated - trim);
  endfunction

  function automatic logic [6:0] distance(input logic [6:0] a, input logic [6:0] b);
    return a > b ? a - b : b - a;
  endfunction

  // Runs are compared by their edge nearest the target, because the range's ends cut the outer edges of
  // lobes near them, and a cut run's centre is too near the middle.
  function automatic logic [6:0] reach(input logic [6:0] first, input logic [6:0] last, input logic [6:0] target);
    if (first > target) return first - target;
    if (last < target) return target - last;
    return 7'd0;
  endfunction

  logic        probing_odd;
  logic [5:0]  trial;
  logic        passed;
  logic [4:0]  result_next;
  logic [5:0]  measured;
  logic        measured_clipped;
  logic [6:0]  run_reach, best_reach;
  logic        run_better, run_tied;
  logic [6:0]  margin_low, margin_high, margin_code;
  logic [7:0]  margin_errors;

  assign probing_odd = phase == SKEW_COARSE || phase == SKEW_FINE;
  assign trial       = {1'b0, result | (5'd1 << bit_index)};
  assign passed      = marker_seen && (probing_odd ? errors_odd : errors_even) == 8'd0;
  assign result_next = passed ? trial[4:0] : result;
  assign measured    = probing_odd ? applied_step(cal_odd, ones_side_odd, {1'b0, result_next})
                                   : applied_step(cal_even, ones_side_even, {1'b0, result_next});
  assign measured_clipped = result_next == 5'd31 || measured != {1'b0, result_next};

  assign run_reach  = reach(run_first, run_last, centre_target);
  assign best_reach = reach(best_first, best_last, centre_target);
  assign run_better = !best_valid || run_height > best_height || (run_height == best_height && run_reach < best_reach);
  assign run_tied   = best_valid && run_height != '0 && run_height == best_height && run_clipped == best_clipped && run_reach == best_reach;

  // the best run once the sweep's last run is closed
  logic       take, tie;
  logic [6:0] centre, first, last;
  logic [5:0] top;
  logic       top_clipped;

  assign take        = run_valid && run_better;
  assign tie         = run_valid && run_tied;
  assign first       = take ? run_first : best_first;
  assign last        = take ? run_last : best_last;
  assign centre      = 7'((8'(first) + 8'(last)) >> 1);
  assign top         = take ? run_height : best_height;
  assign top_clipped = take ? run_clipped : best_clipped;

  assign margin_low    = margin_centre == 7'd0 ? 7'd0 : margin_centre - 1'b1;
  assign margin_high   = margin_centre == 7'd127 ? 7'd127 : margin_centre + 1'b1;
  assign margin_code   = margin_index == 2'd0 ? margin_centre : margin_index == 2'd1 ? margin_low : margin_high;

  // A height is ready after the last probe step, or at once where the coarse sweep measured the code.
  // A probe also stops as soon as a failed step shows the height below the highest one of the sweep: such a
  // code can only end a run, so its height is recorded as 0, and the search saves most of its dwells.
  logic       sweeping, beaten, sample_ready, sample_clipped, interior, known;
  logic [5:0] sample_height, highest;

  assign sweeping       = phase == COARSE || phase == FINE || phase == SKEW_COARSE || phase == SKEW_FINE;
  assign beaten         = !passed && {1'b0, result | ((5'd1 << bit_index) - 5'd1)} < highest;
  assign interior       = span_clipped && position > span_first && position < span_last;
  assign known          = phase == FINE && (position[2:0] == 3'd0 || interior) ||
                          phase == COARSE && !leading && position == sweep_start;
  assign sample_ready   = state == STORED || (state == WAIT && dwell_done && sweeping && (bit_index == 3'd0 || beaten));
  assign sample_height  = state == STORED ? (interior ? span_height : coarse_height[position[6:3]]) :
                          bit_index != 3'd0 ? 6'd0 : measured;
  assign sample_clipped = state == STORED ? interior || coarse_clipped[position[6:3]] : bit_index == 3'd0 && measured_clipped;
  assign margin_errors = marker_seen ? errors_even : 8'hff;

  assign busy     = state != IDLE;
  assign checking = state == WAIT && phase == CHECK;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase <= HUNT;
      state <= IDLE;
      locked <= 1'b0;
      cal_even <= '0;
      cal_odd <= '0;
      ones_side_even <= 1'b1;
      ones_side_odd <= 1'b1;
      position <= '0;
      last_position <= '0;
      stride <= 7'd8;
      centre_target <= 7'd64;
      bit_index <= '0;
      result <= '0;
      run_valid <= 1'b0;
      run_clipped <= 1'b0;
      run_height <= '0;
      run_first <= '0;
      run_last <= '0;
      best_valid <= 1'b0;
      best_clipped <= 1'b0;
      best_height <= '0;
      best_first <= '0;
      best_last <= '0;
      rival_valid <= 1'b0;
      rival_first <= '0;
      rival_last <= '0;
      span_clipped <= 1'b0;
      span_height <= '0;
      span_first <= '0;
      span_last <= '0;
      chosen_delay <= 7'd64;
      hunt_start <= '0;
      leading <= 1'b0;
      sweep_start <= '0;
      highest <= '0;
      coarse_height <= '0;
      coarse_clipped <= '0;
      margin_centre <= '0;
      margin_index <= '0;
      margin_best_errors <= '0;
      margin_best_code <= '0;
      write <= 1'b0;
      delay_code <= 7'd64;
      skew_code <= '0;
      trim_even <= '0;
      trim_odd <= '0;
      height_write <= 1'b0;
      height <= '0;
      height_clipped <= 1'b0;
      dwell_start <= 1'b0;
    end else begin
      write <= 1'b0;
      height_write <= 1'b0;
      dwell_start <= 1'b0;

      if (!enable) begin
        state <= IDLE;
      end else case (state)
        IDLE:
          if (start) begin
            cal_even       <= 7'(signed'(trim_even_now));
            cal_odd        <= 7'(signed'(trim_odd_now));
            ones_side_even <= signed'(trim_even_now) <= 6'sd0;
            ones_side_odd  <= signed'(trim_odd_now) <= 6'sd0;
            trim_even      <= trim_even_now;
            trim_odd       <= trim_odd_now;
            skew_code      <= '0;
            position       <= {delay_now[6:3], 3'b000};
            hunt_start     <= {delay_now[6:3], 3'b000};
            phase          <= HUNT;
            locked         <= 1'b0;
            state          <= SET;
          end else if (margin_start) begin
            cal_even           <= 7'(signed'(trim_even_now));
            ones_side_even     <= signed'(trim_even_now) <= 6'sd0;
            trim_odd           <= trim_odd_now;
            skew_code          <= skew_now;
            margin_index       <= '0;
            margin_best_errors <= 8'hff;
            margin_best_code   <= delay_now;
            margin_centre      <= delay_now;
            phase              <= MARGIN;
            state              <= SET;
          end

        // put the codes under test on the registers and ask for a dwell; the lane flushes its words first
        SET: begin
          write       <= 1'b1;
          dwell_start <= 1'b1;
          state       <= WAIT;
          if (known) begin
            write       <= 1'b0;
            dwell_start <= 1'b0;
            state       <= STORED;
          end
          case (phase)
            HUNT, CHECK: begin
              delay_code <= phase == HUNT ? position : chosen_delay;
              trim_even  <= 6'(cal_even);
              trim_odd   <= 6'(cal_odd);
            end
            COARSE, FINE: begin
              delay_code <= position;
              trim_even  <= probe_trim(cal_even, ones_side_even, trial);
              trim_odd   <= 6'(cal_odd);
            end
            SKEW_COARSE, SKEW_FINE: begin
              delay_code <= chosen_delay;
              skew_code  <= 4'(position - 7'd8);
              trim_even  <= 6'(cal_even);
              trim_odd   <= probe_trim(cal_odd, ones_side_odd, trial);
            end
            default: begin
              delay_code <= margin_code;
              trim_even  <= probe_trim(cal_even, ones_side_even, height_now);
            end
          endcase
        end

        WAIT:
          if (dwell_done) begin
            case (phase)
              // The coarse sweep probes the marker's code first, so that its height cuts the other probes
              // short, and then runs from code 0 up. A sweep that wrapped round from the marker's code split
              // a run there, and the fine sweep missed the lower part of it.
              HUNT:
                if (marker_seen) begin
                  phase         <= COARSE;
                  leading       <= 1'b1;
                  sweep_start   <= position;
                  last_position <= 7'd120;
                  highest       <= '0;
                  stride        <= 7'd8;
                  centre_target <= 7'd64;
                  bit_index     <= 3'd4;
                  result        <= '0;
                  run_valid     <= 1'b0;
                  best_valid    <= 1'b0;
                  rival_valid   <= 1'b0;
                  span_clipped  <= 1'b0;
                  state         <= SET;
                end else begin
                  // Probes past the range wrap round, so the hunt covers every eighth code. The marker needs
                  // the odd slicer too, so after each round without it the odd clock moves by 6 skew steps,
                  // to +6 and then -6, in case the duty cycle has put the odd slicer off its lobe.
                  position <= position + 7'd8;
                  state    <= SET;
                  if (position + 7'd8 == hunt_start)
                    skew_code <= skew_code == 4'd0 ? 4'd6 : skew_code == 4'd6 ? 4'b1010 : 4'd0;
                end

              COARSE, FINE, SKEW_COARSE, SKEW_FINE:
                if (bit_index != 3'd0 && !beaten) begin
                  result    <= result_next;
                  bit_index <= bit_index - 1'b1;
                  state     <= SET;
                end

              CHECK:
                if (frame_good) begin
                  locked <= 1'b1;
                  state  <= IDLE;
                end else begin
                  phase    <= HUNT;
                  position   <= chosen_delay & 7'h78;
                  hunt_start <= chosen_delay & 7'h78;
                  state    <= SET;
                end

              default: begin
                if (margin_errors < margin_best_errors) begin
                  margin_best_errors <= margin_errors;
                  margin_best_code   <= margin_code;
                end else if (margin_errors == margin_best_errors && margin_index != 2'd0 &&
                             margin_best_code != margin_centre &&
                             distance(margin_code, 7'd64) < distance(margin_best_code, 7'd64)) begin
                  margin_best_code <= margin_code;
                end
                if (margin_index == 2'd2) begin
                  state <= CLOSE;
                end else begin
                  margin_index <= margin_index + 1'b1;
                  state        <= SET;
                end
              end
            endcase
          end

        // close the last run of a sweep, then move on
        CLOSE: begin
          run_valid  <= 1'b0;
          best_valid <= 1'b0;
          result     <= '0;
          bit_index  <= 3'd4;
          state      <= SET;
          case (phase)
            // The fine sweep reaches 7 codes beyond the run on each side, where its edges lie.
            COARSE: begin
              phase         <= FINE;
              position      <= first < 7'd7 ? 7'd0 : first - 7'd7;
              last_position <= last > 7'd120 ? 7'd127 : last + 7'd7;
              stride        <= 7'd1;
              highest       <= top;
              span_clipped  <= top_clipped;
              span_height   <= top;
              span_first    <= first;
              span_last     <= last;
              rival_valid   <= rival_valid && !take || tie;
              rival_first   <= tie ? run_first : rival_first;
              rival_last    <= tie ? run_last : rival_last;
            end
            // the rival run next, kept against the best of the first sweep
            FINE:
              if (rival_valid) begin
                rival_valid   <= 1'b0;
                best_valid    <= top != '0;
                best_height   <= top;
                best_clipped  <= top_clipped;
                best_first    <= first;
                best_last     <= last;
                position      <= rival_first < 7'd7 ? 7'd0 : rival_first - 7'd7;
                last_position <= rival_last > 7'd120 ? 7'd127 : rival_last + 7'd7;
                span_first    <= rival_first;
                span_last     <= rival_last;
              end else if (top == '0) begin
                // no code passed: hunt again
                phase    <= HUNT;
                position   <= centre & 7'h78;
                hunt_start <= centre & 7'h78;
              end else begin
                chosen_delay   <= centre;
                height         <= top;
                height_clipped <= top_clipped;
                height_write   <= 1'b1;
                phase          <= SKEW_COARSE;
                position       <= '0;
                last_position  <= 7'd12;
                stride         <= 7'd4;
                centre_target  <= 7'd8;
                highest        <= '0;
                span_clipped   <= 1'b0;
              end
            SKEW_COARSE: begin
              phase         <= SKEW_FINE;
              position      <= centre < 7'd3 ? 7'd0 : centre - 7'd3;
              last_position <= centre > 7'd12 ? 7'd15 : centre + 7'd3;
              stride        <= 7'd1;
              highest       <= top;
            end
            SKEW_FINE: begin
              skew_code <= top == '0 ? 4'd0 : 4'(centre - 7'd8);
              phase     <= CHECK;
            end
            default: begin
              // margin check: back to the calibrated threshold at the best code
              delay_code <= margin_best_code;
              trim_even  <= 6'(cal_even);
              write      <= 1'b1;
              locked     <= margin_best_errors == 8'd0;
              state      <= IDLE;
            end
          endcase
        end

        default: state <= IDLE;
      endcase

      // runs of equal height along the sweep
      if (enable && sample_ready && leading) begin
        coarse_height[position[6:3]]  <= sample_height;
        coarse_clipped[position[6:3]] <= sample_clipped;
        highest   <= sample_height;
        leading   <= 1'b0;
        result    <= '0;
        bit_index <= 3'd4;
        position  <= '0;
        state     <= SET;
      end else if (enable && sample_ready) begin
        if (phase == COARSE) begin
          coarse_height[position[6:3]]  <= sample_height;
          coarse_clipped[position[6:3]] <= sample_clipped;
        end
        if (sample_height > highest) highest <= sample_height;
        if (run_valid && sample_height == run_height && sample_clipped == run_clipped &&
            {1'b0, position} == {1'b0, run_last} + {1'b0, stride}) begin
          run_last <= position;
        end else begin
          if (take) begin
            best_valid   <= 1'b1;
            best_height  <= run_height;
            best_clipped <= run_clipped;
            best_first   <= run_first;
            best_last    <= run_last;
            if (phase == COARSE) rival_valid <= 1'b0;
          end else if (tie && phase == COARSE) begin
            rival_valid  <= 1'b1;
            rival_first  <= run_first;
            rival_last   <= run_last;
          end
          run_valid   <= 1'b1;
          run_height  <= sample_height;
          run_clipped <= sample_clipped;
          run_first   <= position;
          run_last    <= position;
        end
        result    <= '0;
        bit_index <= 3'd4;
        if (position == last_position) begin
          state <= CLOSE;
        end else begin
          position <= position + stride;
          state    <= SET;
        end
      end
    end
endmodule
