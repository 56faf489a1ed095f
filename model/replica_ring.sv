`timescale 1ps/1fs
// Replica ring on the receive supply, at its divided output
module replica_ring (
  input  logic ready,
  output logic ring_clk
);
  initial ring_clk = 1'b0;

  function automatic real ring_at(real vdd_v);
    real high, low;
    high = gelic_params::value("drift_ring_hi_mhz");
    low = gelic_params::value("drift_ring_lo_mhz");
    return low + (high - low) * (vdd_v - 0.665) / (0.735 - 0.665);
  endfunction

  function automatic real frequency_mhz();
    real own;
    own = gelic_params::value("vdd_v");
    if (gelic_env::rx_vdd_v == 0.0) return gelic_params::value("ring_mhz");
    return gelic_params::value("ring_mhz") * ring_at(gelic_env::rx_vdd_v) / ring_at(own);
  endfunction

  always @(posedge ready) begin
    if (gelic_params::value("ring_mhz") > 1250.0)
      $fatal(1, "replica_ring: %0.1f MHz is above the counter's 1.25 GHz", gelic_params::value("ring_mhz"));
    forever begin
      #(0.5e6 / frequency_mhz());
      ring_clk = !ring_clk;
    end
  end
endmodule
