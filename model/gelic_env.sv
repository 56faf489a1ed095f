`timescale 1ps/1fs
// Bench knobs of the model
package gelic_env;
  string       params_path = "";
  real         stack_um = 30.0;
  logic [7:0]  open_data_coil = '0;
  logic        open_clock_coil = 1'b0;
  logic        noise_on = 1'b0;
  int unsigned noise_seed = 1;
  real         slicer_offset_mv [8][2];
  real         tx_ppm = 0.0;
  real         ref_ppm = 0.0;
  real         ref_phase_ps = 0.0;
  logic        clock_stop = 1'b0;
  logic [7:0]  tx_force_zero = '0;
  logic [7:0]  flip_bit = '0;
  // 0 selects the corner's own supply
  real         rx_vdd_v = 0.0;
  real         clock_path_extra_ps = 0.0;

  // measurement windows the bench opens over its compared bits
  logic        margin_on = 1'b0;
  logic        scan_on = 1'b0;
  logic        timing_on = 1'b0;
endpackage
