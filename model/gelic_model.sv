`timescale 1ps/1fs
// Both dies around their RTL: the TX logic, the analog blocks and coils, and the RX logic,
// on clocks of the model's own. Parameters are loaded at 1 ps, so a bench sets its knobs at time 0.
module gelic_model #(
  parameter int LANES = 8
) (
  input  logic                  tx_rst_n,
  input  logic                  rx_rst_n,
  input  logic                  rx_reg_write,
  input  logic [7:0]            rx_reg_addr,
  input  logic [15:0]           rx_reg_wdata,
  output logic [15:0]           rx_reg_rdata,
  input  logic                  tx_reg_write,
  input  logic [7:0]            tx_reg_addr,
  input  logic [15:0]           tx_reg_wdata,
  output logic [15:0]           tx_reg_rdata,
  input  logic [LANES-1:0][15:0] tx_word,
  output logic [LANES-1:0][15:0] rx_word,
  output logic                  rx_valid,
  output logic                  ref_clk,
  output logic                  word_tx_clk,
  output logic                  word_rx_clk
);
  logic ready = 1'b0;
  logic ck_tx = 1'b0;
  logic ring_clk;
  logic [LANES-1:0][7:0] ser_bits;
  logic [7:0] clock_bits;
  logic [3:0] drive_current;
  logic [1:0] drive_width;
  logic [LANES-1:0][127:1] delay_enable_b;
  logic [LANES-1:0][3:0] skew_bits;
  logic [LANES-1:0][5:0] trim_even_bits, trim_odd_bits;
  logic [LANES-1:0] lane_clk;
  logic [LANES-1:0][7:0] slicer_bits;
  logic cal_mute;

  // params
  initial begin
    ref_clk = 1'b0;
    word_tx_clk = 1'b0;
    if (gelic_env::params_path == "") void'($value$plusargs("params=%s", gelic_env::params_path));
    if (gelic_env::params_path == "") $fatal(1, "gelic_model: no params file");
    #1;
    gelic_params::load(gelic_env::params_path);
    ready = 1'b1;
  end

  // TX clocks: word_tx rises with every other ck_tx edge
  always @(posedge ready) begin
    real half_ps;
    half_ps = 400.0 / (1.0 + 1.0e-6 * gelic_env::tx_ppm);
    forever begin
      #(half_ps);
      ck_tx = !ck_tx;
      if (ck_tx) word_tx_clk = !word_tx_clk;
    end
  end

  // RX reference
  always @(posedge ready) begin
    real half_ps;
    half_ps = 800.0 / (1.0 + 1.0e-6 * gelic_env::ref_ppm);
    if (gelic_env::ref_phase_ps > 0.0) #(gelic_env::ref_phase_ps);
    forever begin
      #(half_ps);
      ref_clk = !ref_clk;
    end
  end

  gelic_tx #(.LANES(LANES)) u_tx (
    .word_clk(word_tx_clk), .ck_tx(ck_tx), .rst_n(tx_rst_n),
    .reg_write(tx_reg_write), .reg_addr(tx_reg_addr), .reg_wdata(tx_reg_wdata), .reg_rdata(tx_reg_rdata),
    .tx_word(tx_word), .ser_bits(ser_bits), .clock_bits(clock_bits),
    .drive_current(drive_current), .drive_width(drive_width));

  gelic_analog #(.LANES(LANES)) u_analog (
    .ready(ready), .ck_tx(ck_tx), .ser_bits(ser_bits), .clock_bits(clock_bits),
    .drive_current(drive_current), .drive_width(drive_width), .delay_enable_b(delay_enable_b),
    .skew_bits(skew_bits), .trim_even_bits(trim_even_bits), .trim_odd_bits(trim_odd_bits),
    .cal_mute(cal_mute), .word_clk(word_rx_clk), .ring_clk(ring_clk), .lane_clk(lane_clk),
    .slicer_bits(slicer_bits));

  gelic_rx #(.LANES(LANES)) u_rx (
    .ref_clk(ref_clk), .rst_n(rx_rst_n),
    .reg_write(rx_reg_write), .reg_addr(rx_reg_addr), .reg_wdata(rx_reg_wdata), .reg_rdata(rx_reg_rdata),
    .word_clk(word_rx_clk), .lane_clk(lane_clk), .slicer_bits(slicer_bits), .ring_clk(ring_clk),
    .delay_enable_b(delay_enable_b), .skew_bits(skew_bits), .trim_even_bits(trim_even_bits),
    .trim_odd_bits(trim_odd_bits), .cal_mute(cal_mute), .rx_word(rx_word), .rx_valid(rx_valid));

  // sequencer steps: train_start from anywhere, a new distance back to the search, else in order
  localparam logic [3:0] IDLE = 4'd0, CLOCK = 4'd1, CAL = 4'd2, SEARCH = 4'd3, ALIGN = 4'd4, RING = 4'd5,
                         MISSION = 4'd6, MARGIN = 4'd7;
  logic [3:0] state_before = IDLE;

  function automatic bit legal_step(logic [3:0] from, logic [3:0] to);
    if (from == to || to == CLOCK) return 1'b1;
    case (from)
      CLOCK:   return to == CAL || to == MISSION;
      CAL:     return to == SEARCH;
      SEARCH:  return to == ALIGN;
      ALIGN:   return to == RING || to == SEARCH;
      RING:    return to == MISSION || to == SEARCH;
      MISSION: return to == MARGIN || to == SEARCH;
      MARGIN:  return to == MISSION || to == SEARCH;
      default: return 1'b0;
    endcase
  endfunction

  always @(posedge ref_clk or negedge rx_rst_n)
    if (!rx_rst_n) state_before <= IDLE;
    else begin
      logic [3:0] state;
      state = u_rx.sequencer.state;
      if (!legal_step(state_before, state)) $error("gelic_model: sequencer stepped from %0d to %0d", state_before, state);
      state_before <= state;
    end

  // outputs known once both dies are out of reset for a while
  int since_reset = 0;
  always @(posedge ref_clk or negedge rx_rst_n or negedge tx_rst_n)
    if (!rx_rst_n || !tx_rst_n) since_reset <= 0;
    else begin
      if (since_reset < 64) since_reset <= since_reset + 1;
      else if ($isunknown({rx_valid, rx_reg_rdata, tx_reg_rdata, delay_enable_b, skew_bits, trim_even_bits,
                           trim_odd_bits, cal_mute}))
        $error("gelic_model: unknown outputs after reset");
    end
endmodule
