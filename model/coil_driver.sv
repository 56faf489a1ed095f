`timescale 1ps/1fs
// H-bridge current per bit: the characterised pulse of the selected driver codes, placed where
// the bit's TX phase and polarity put it
module coil_driver #(
  parameter int COIL = 0
) (
  input  logic       ready,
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

  // pulse centre of each phase and polarity against its table's, long and short codes
  real shift_ps [2][2][4];

  always @(posedge ready)
    for (int phase = 0; phase < 4; phase++)
      for (int value = 0; value < 2; value++) begin
        shift_ps[LONG][value][phase] = gelic_params::at("tx_shift_long_ps", (value != 0 ? 0 : 4) + phase);
        shift_ps[SHORT][value][phase] = gelic_params::at("tx_shift_short_ps", (value != 0 ? 0 : 4) + phase);
      end

  function automatic void pulse(bit value, real start_ps, int phase);
    int shape;
    shape = shape_of(current, width);
    if (shape == NONE && current != 4'd0) $error("coil_driver %0d: drive codes %0d/%0d were not characterised", COIL, current, width);
    if (open_coil()) shape = NONE;
    gelic_channel::record(COIL, value, start_ps, shape == NONE ? 0.0 : shift_ps[shape][value][phase], shape);
  endfunction
endmodule
