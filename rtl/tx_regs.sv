`timescale 1ps/1fs
// TX register block on word_tx, with addresses and reset values from gelic_regmap_pkg
module tx_regs
  import gelic_regmap_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [7:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        mission,
  output logic        distance_mode,
  output logic [3:0]  long_current,
  output logic [1:0]  long_width,
  output logic [3:0]  short_current,
  output logic [1:0]  short_width
);
  logic local_rst_n;

  sync_bit reset (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(local_rst_n));

  always_ff @(posedge clk or negedge local_rst_n)
    if (!local_rst_n) begin
      mission       <= TX_CTRL_MISSION_RESET;
      distance_mode <= TX_CTRL_DISTANCE_MODE_RESET;
      long_current  <= TX_DRIVE_LONG_LONG_CURRENT_RESET;
      long_width    <= TX_DRIVE_LONG_LONG_WIDTH_RESET;
      short_current <= TX_DRIVE_SHORT_SHORT_CURRENT_RESET;
      short_width   <= TX_DRIVE_SHORT_SHORT_WIDTH_RESET;
    end else begin
      if (reg_write)
        case (reg_addr)
          TX_CTRL_ADDR: begin
            mission       <= reg_wdata[TX_CTRL_MISSION_LSB];
            distance_mode <= reg_wdata[TX_CTRL_DISTANCE_MODE_LSB];
          end
          TX_DRIVE_LONG_ADDR: begin
            long_current <= reg_wdata[TX_DRIVE_LONG_LONG_CURRENT_LSB +: TX_DRIVE_LONG_LONG_CURRENT_WIDTH];
            long_width   <= reg_wdata[TX_DRIVE_LONG_LONG_WIDTH_LSB +: TX_DRIVE_LONG_LONG_WIDTH_WIDTH];
          end
          TX_DRIVE_SHORT_ADDR: begin
            short_current <= reg_wdata[TX_DRIVE_SHORT_SHORT_CURRENT_LSB +: TX_DRIVE_SHORT_SHORT_CURRENT_WIDTH];
            short_width   <= reg_wdata[TX_DRIVE_SHORT_SHORT_WIDTH_LSB +: TX_DRIVE_SHORT_SHORT_WIDTH_WIDTH];
          end
          default: ;
        endcase
    end

  always_comb
    case (reg_addr)
      TX_CTRL_ADDR:
        reg_rdata = (16'(mission) << TX_CTRL_MISSION_LSB) | (16'(distance_mode) << TX_CTRL_DISTANCE_MODE_LSB);
      TX_DRIVE_LONG_ADDR:
        reg_rdata = (16'(long_current) << TX_DRIVE_LONG_LONG_CURRENT_LSB)
                  | (16'(long_width) << TX_DRIVE_LONG_LONG_WIDTH_LSB);
      TX_DRIVE_SHORT_ADDR:
        reg_rdata = (16'(short_current) << TX_DRIVE_SHORT_SHORT_CURRENT_LSB)
                  | (16'(short_width) << TX_DRIVE_SHORT_SHORT_WIDTH_LSB);
      default:
        reg_rdata = '0;
    endcase
endmodule
