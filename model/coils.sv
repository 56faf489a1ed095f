`timescale 1ps/1fs
// Coil pairs at the stack distance: M = k sqrt(L L) to the own RX coil, k_cross to the neighbours'
module coils (
  input logic ready
);
  function automatic string stack_name(real stack_um);
    if (stack_um == 15.0) return "short";
    if (stack_um == 30.0) return "long";
    if (stack_um == 35.0) return "35um";
    $fatal(1, "coils: no coupling at a %0.1f um stack", stack_um);
    return "";
  endfunction

  function automatic void update();
    real inductance_ph, own, neighbour;
    string stack;
    stack = stack_name(gelic_env::stack_um);
    inductance_ph = 1000.0 * gelic_params::value("coil_l_nh");
    own = gelic_params::value({"k_", stack}) * $sqrt(inductance_ph * inductance_ph);
    neighbour = gelic_params::value({"k_cross_", stack}) * $sqrt(inductance_ph * inductance_ph);
    for (int rx = 0; rx < gelic_channel::COILS; rx++)
      for (int tx = 0; tx < gelic_channel::COILS; tx++) begin
        int apart;
        apart = gelic_channel::position(rx) - gelic_channel::position(tx);
        gelic_channel::mutual_ph[rx][tx] = (apart == 0) ? own : (apart == 1 || apart == -1) ? neighbour : 0.0;
      end
  endfunction

  always @(posedge ready) update();
endmodule
