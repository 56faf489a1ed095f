`timescale 1ps/1fs
// RX register block on ref_clk, with addresses and reset values from gelic_regmap_pkg.
// Every field is a port. Fields that training sets have a hardware write (hw_we_*, hw_*) that wins over
// a software write in the same cycle, and errors_add likewise wins over the clear by a write.
module rx_regs
  import gelic_regmap_pkg::*;
#(
  parameter int LANES = 8
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  reg_write,
  input  logic [7:0]            reg_addr,
  input  logic [15:0]           reg_wdata,
  output logic [15:0]           reg_rdata,
  // CTRL
  output logic                  train_start,
  output logic                  distance_mode,
  output logic                  track_enable,
  output logic                  margin_check,
  // status and flags
  input  logic                  train_done,
  input  logic                  training,
  input  logic                  clock_timeout,
  input  logic                  lanes_valid,
  input  logic                  margin_check_done,
  input  logic [LANES-1:0]      lane_timeout,
  input  logic [LANES-1:0]      height_clipped,
  input  logic [LANES-1:0]      track_clipped,
  input  logic [2*LANES-1:0]    cal_fail,
  output logic [8:0]            track_k,
  input  logic [3:0]            seq_state,
  output logic [1:0]            hyst_long,
  output logic [1:0]            hyst_short,
  input  logic [15:0]           ring_count,
  // lane registers
  output logic [LANES-1:0][6:0] delay_code,
  input  logic [LANES-1:0]      hw_we_delay,
  input  logic [LANES-1:0][6:0] hw_delay,
  output logic [LANES-1:0]      delay_written,     // pulse: software wrote the lane's DELAY
  output logic [LANES-1:0][3:0] skew_code,
  input  logic [LANES-1:0]      hw_we_skew,
  input  logic [LANES-1:0][3:0] hw_skew,
  output logic [LANES-1:0][5:0] trim_even,
  input  logic [LANES-1:0]      hw_we_trim_even,
  input  logic [LANES-1:0][5:0] hw_trim_even,
  output logic [LANES-1:0][5:0] trim_odd,
  input  logic [LANES-1:0]      hw_we_trim_odd,
  input  logic [LANES-1:0][5:0] hw_trim_odd,
  input  logic [LANES-1:0][5:0] height,
  input  logic [LANES-1:0][8:0] errors_add         // failed predictions of one dwell, added
);
  logic local_rst_n;

  sync_bit reset (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(local_rst_n));

  // address decode
  logic             lane_hit;
  logic [7:0]       lane_address;
  logic [LANES-1:0] lane_select;
  logic [2:0]       offset;
  logic [4:0]       lane_number;

  assign lane_address = reg_addr - RX_LANE_BASE;
  assign lane_hit     = (reg_addr >= RX_LANE_BASE) && (32'(lane_address) < LANES * RX_LANE_STRIDE);
  assign offset       = lane_address[2:0];
  assign lane_number  = lane_address[7:3];

  always_comb
    for (int lane = 0; lane < LANES; lane++)
      lane_select[lane] = lane_hit && (32'(lane_number) == lane);

  // global registers
  logic write_ctrl;

  assign write_ctrl = reg_write && (reg_addr == RX_CTRL_ADDR);

  always_ff @(posedge clk or negedge local_rst_n)
    if (!local_rst_n) begin
      train_start   <= 1'b0;
      margin_check  <= 1'b0;
      distance_mode <= RX_CTRL_DISTANCE_MODE_RESET;
      track_enable  <= RX_CTRL_TRACK_ENABLE_RESET;
      track_k       <= RX_TRACK_K_TRACK_K_RESET;
      hyst_long     <= RX_CLOCK_HYST_HYST_LONG_RESET;
      hyst_short    <= RX_CLOCK_HYST_HYST_SHORT_RESET;
    end else begin
      train_start  <= write_ctrl && reg_wdata[RX_CTRL_TRAIN_START_LSB];
      margin_check <= write_ctrl && reg_wdata[RX_CTRL_MARGIN_CHECK_LSB];
      if (write_ctrl) begin
        distance_mode <= reg_wdata[RX_CTRL_DISTANCE_MODE_LSB];
        track_enable  <= reg_wdata[RX_CTRL_TRACK_ENABLE_LSB];
      end
      if (reg_write && reg_addr == RX_TRACK_K_ADDR)
        track_k <= reg_wdata[RX_TRACK_K_TRACK_K_LSB +: RX_TRACK_K_TRACK_K_WIDTH];
      if (reg_write && reg_addr == RX_CLOCK_HYST_ADDR) begin
        hyst_long  <= reg_wdata[RX_CLOCK_HYST_HYST_LONG_LSB +: RX_CLOCK_HYST_HYST_LONG_WIDTH];
        hyst_short <= reg_wdata[RX_CLOCK_HYST_HYST_SHORT_LSB +: RX_CLOCK_HYST_HYST_SHORT_WIDTH];
      end
    end

  // lane registers
  logic [LANES-1:0][15:0] errors;

  always_ff @(posedge clk or negedge local_rst_n)
    if (!local_rst_n) begin
      delay_code    <= {LANES{RX_DELAY_DELAY_CODE_RESET}};
      skew_code     <= {LANES{RX_SKEW_SKEW_CODE_RESET}};
      trim_even     <= {LANES{RX_TRIM_EVEN_TRIM_EVEN_RESET}};
      trim_odd      <= {LANES{RX_TRIM_ODD_TRIM_ODD_RESET}};
      errors        <= {LANES{RX_ERRORS_ERRORS_RESET}};
      delay_written <= '0;
    end else begin
      for (int lane = 0; lane < LANES; lane++) begin
        logic write;
        write = reg_write && lane_select[lane];
        delay_written[lane] <= write && offset == RX_DELAY_OFFSET[2:0] && !hw_we_delay[lane];

        if (hw_we_delay[lane])
          delay_code[lane] <= hw_delay[lane];
        else if (write && offset == RX_DELAY_OFFSET[2:0])
          delay_code[lane] <= reg_wdata[RX_DELAY_DELAY_CODE_LSB +: RX_DELAY_DELAY_CODE_WIDTH];

        if (hw_we_skew[lane])
          skew_code[lane] <= hw_skew[lane];
        else if (write && offset == RX_SKEW_OFFSET[2:0])
          skew_code[lane] <= reg_wdata[RX_SKEW_SKEW_CODE_LSB +: RX_SKEW_SKEW_CODE_WIDTH];

        if (hw_we_trim_even[lane])
          trim_even[lane] <= hw_trim_even[lane];
        else if (write && offset == RX_TRIM_EVEN_OFFSET[2:0])
          trim_even[lane] <= reg_wdata[RX_TRIM_EVEN_TRIM_EVEN_LSB +: RX_TRIM_EVEN_TRIM_EVEN_WIDTH];

        if (hw_we_trim_odd[lane])
          trim_odd[lane] <= hw_trim_odd[lane];
        else if (write && offset == RX_TRIM_ODD_OFFSET[2:0])
          trim_odd[lane] <= reg_wdata[RX_TRIM_ODD_TRIM_ODD_LSB +: RX_TRIM_ODD_TRIM_ODD_WIDTH];

        if (errors_add[lane] != '0)
          errors[lane] <= (17'(errors[lane]) + 17'(errors_add[lane]) > 17'hffff)
                          ? 16'hffff : errors[lane] + 16'(errors_add[lane]);
        else if (write && offset == RX_ERRORS_OFFSET[2:0])
          errors[lane] <= '0;
      end
    end

  // read back
  logic [15:0] lane_data [LANES];

  always_comb
    for (int lane = 0; lane < LANES; lane++)
      case (offset)
        RX_DELAY_OFFSET[2:0]:     lane_data[lane] = 16'(delay_code[lane]) << RX_DELAY_DELAY_CODE_LSB;
        RX_SKEW_OFFSET[2:0]:      lane_data[lane] = 16'(skew_code[lane]) << RX_SKEW_SKEW_CODE_LSB;
        RX_TRIM_EVEN_OFFSET[2:0]: lane_data[lane] = 16'(trim_even[lane]) << RX_TRIM_EVEN_TRIM_EVEN_LSB;
        RX_TRIM_ODD_OFFSET[2:0]:  lane_data[lane] = 16'(trim_odd[lane]) << RX_TRIM_ODD_TRIM_ODD_LSB;
        RX_HEIGHT_OFFSET[2:0]:    lane_data[lane] = 16'(height[lane]) << RX_HEIGHT_HEIGHT_LSB;
        RX_ERRORS_OFFSET[2:0]:    lane_data[lane] = errors[lane];
        default:                  lane_data[lane] = '0;
      endcase

  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      RX_CTRL_ADDR:
        reg_rdata = (16'(distance_mode) << RX_CTRL_DISTANCE_MODE_LSB)
                  | (16'(track_enable) << RX_CTRL_TRACK_ENABLE_LSB);
      RX_STATUS_ADDR:
        reg_rdata = (16'(train_done) << RX_STATUS_TRAIN_DONE_LSB)
                  | (16'(training) << RX_STATUS_TRAINING_LSB)
                  | (16'(clock_timeout) << RX_STATUS_CLOCK_TIMEOUT_LSB)
                  | (16'(lanes_valid) << RX_STATUS_LANES_VALID_LSB)
                  | (16'(margin_check_done) << RX_STATUS_MARGIN_CHECK_DONE_LSB);
      RX_LANE_TIMEOUT_ADDR:   reg_rdata = 16'(lane_timeout) << RX_LANE_TIMEOUT_LANE_TIMEOUT_LSB;
      RX_HEIGHT_CLIPPED_ADDR: reg_rdata = 16'(height_clipped) << RX_HEIGHT_CLIPPED_HEIGHT_CLIPPED_LSB;
      RX_TRACK_CLIPPED_ADDR:  reg_rdata = 16'(track_clipped) << RX_TRACK_CLIPPED_TRACK_CLIPPED_LSB;
      RX_CAL_FAIL_ADDR:       reg_rdata = 16'(cal_fail) << RX_CAL_FAIL_CAL_FAIL_LSB;
      RX_TRACK_K_ADDR:        reg_rdata = 16'(track_k) << RX_TRACK_K_TRACK_K_LSB;
      RX_SEQ_STATE_ADDR:      reg_rdata = 16'(seq_state) << RX_SEQ_STATE_SEQ_STATE_LSB;
      RX_RING_COUNT_ADDR:     reg_rdata = ring_count;
      RX_CLOCK_HYST_ADDR:
        reg_rdata = (16'(hyst_long) << RX_CLOCK_HYST_HYST_LONG_LSB)
                  | (16'(hyst_short) << RX_CLOCK_HYST_HYST_SHORT_LSB);
      default:
        for (int lane = 0; lane < LANES; lane++)
          if (lane_select[lane]) reg_rdata = lane_data[lane];
    endcase
  end
endmodule
