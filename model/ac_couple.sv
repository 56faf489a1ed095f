`timescale 1ps/1fs
// Series coupling to the slicers with the calibration mute
module ac_couple (
  input logic ready
);
  real residue = 0.0;

  // The front end's impulse response was taken at the slicer input, so it holds this
  // coupling's high-pass already and only the mute is applied here. In cal the data is
  // scaled down to the characterised residue at the long stack's pulse peak.
  function automatic void setup();
    real peak, coupling;
    peak = 0.0;
    coupling = gelic_params::value("k_long") * 1000.0 * gelic_params::value("coil_l_nh");
    for (int n = 0; n < gelic_channel::response_len[gelic_channel::DATA]; n++) begin
      real level;
      level = coupling * gelic_channel::response[gelic_channel::DATA][0][1][n];
      if (level > peak) peak = level;
    end
    if (peak <= 0.0) $fatal(1, "ac_couple: the long stack's one has no positive lobe");
    residue = gelic_params::value("cal_residue_mv") / peak;
    if (gelic_params::value("ac_tau_ps") < 5.0 * 100.0)
      $warning("ac_couple: a %0.1f ps coupling is not slow against the UI", gelic_params::value("ac_tau_ps"));
  endfunction

  function automatic real output_mv(real v_mv, logic cal);
    return cal ? v_mv * residue : v_mv;
  endfunction

  always @(posedge ready) #1 setup();
endmodule
