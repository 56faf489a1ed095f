`timescale 1ps/1fs
// Eight bits a ck_tx cycle, sent bit 0 first, one slot a UI
module tx_serialiser #(
  parameter int COIL = 0,
  parameter real LATENCY_PS = 400.0
) (
  input  logic       ck_tx,
  input  logic [7:0] bits
);
  // The bits of a group are placed on the coils LATENCY_PS after the edge, so just before the
  // next edge the slots known run LATENCY_PS - 100 ps ahead; the limiter looks 216 ps ahead.
  real last_edge = -1.0;
  real ui_ps = 100.0;

  always @(posedge ck_tx) begin
    if (last_edge >= 0.0) ui_ps = ($realtime - last_edge) / 8.0;
    last_edge = $realtime;
    for (int k = 0; k < 8; k++) begin
      bit value;
      value = bits[k];
      if (COIL < gelic_channel::LANES && gelic_env::tx_force_zero[COIL]) value = 1'b0;
      // bit k of the group leaves on phase k mod 4, as in the 8:4 and 4:1 serialisers
      u_driver.pulse(value, $realtime + LATENCY_PS + k * ui_ps, k % 4);
    end
  end
endmodule
