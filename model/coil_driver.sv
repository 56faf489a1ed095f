`timescale 1ps/1fs
// H-bridge current per bit: the characterised pulse of the selected driver codes
module coil_driver #(
  parameter int COIL = 0
) (
  input  logic [3:0] current,
  input  logic [1:0] width
);
  localparam int LONG = 0;
  localparam int SHORT = 1;
  localparam int NONE = -1;

  // Only the two characterised code pairs have a current table. Current code 0 turns every
  // leg off, which the TX logic gives while it is in reset.
  function automatic int shape_of(logic [3:0] code, logic [1:0] slot_width);
    if (code == 4'd0) return NONE;
    if (code == 4'd15 && slot_width == 2'd1) return LONG;
    if (code == 4'd7 && slot_width == 2'd1) return SHORT;
    return NONE;
  endfunction

  function automatic bit open_coil();
    return (COIL == gelic_channel::CLOCK) ? gelic_env::open_clock_coil : gelic_env::open_data_coil[COIL];
  endfunction

  function automatic real current_ma(int shape, bit value, real age_ps);
    string name;
    name = {shape == LONG ? "driver_long_" : "driver_short_", value ? "one_ma" : "zero_ma"};
    return gelic_params::on_grid(name, age_ps);
  endfunction

  function automatic void pulse(bit value, real start_ps);
    int shape;
    shape = shape_of(current, width);
    if (shape == NONE && current != 4'd0) $error("coil_driver %0d: drive codes %0d/%0d were not characterised", COIL, current, width);
    if (open_coil()) shape = NONE;
    gelic_channel::record(COIL, value, start_ps, shape);
  endfunction
endmodule
