`timescale 1ps/1fs
// Buffer and distribution wire to the delay lines' inputs, each edge direction with its own delay
module clock_buffer (
  input  logic ready,
  input  logic ck_in,
  output logic ck_out
);
  real rise_ps = 0.0;
  real fall_ps = 0.0;

  initial ck_out = 1'b0;

  always @(posedge ready) begin
    rise_ps = gelic_params::at("clock_path_ps", 0);
    fall_ps = gelic_params::at("clock_path_ps", 1);
  end

  always @(posedge ck_in) begin
    real w;
    w = rise_ps + gelic_env::clock_path_extra_ps;
    fork begin automatic real d = w; #(d) ck_out = 1'b1; end join_none
  end

  always @(negedge ck_in) begin
    real w;
    w = fall_ps + gelic_env::clock_path_extra_ps;
    fork begin automatic real d = w; #(d) ck_out = 1'b0; end join_none
  end
endmodule
