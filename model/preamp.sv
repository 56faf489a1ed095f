`timescale 1ps/1fs
// Front end: the characterised impulse response on the coil EMF, then saturation on the sum
module preamp #(
  parameter int RX = 0,
  parameter int FRONT = gelic_channel::DATA
) (
  input logic ready
);
  real sat_mv = 1.0;

  // Pulse response per pH of coupling: emf[n] = M (i[n+1] - i[n-1]) / 2 on the 1 ps grid, then
  // v[n] = sum_k h[k] emf[n - k]. The current is zero either side of its table. The difference is
  // centred on its sample because a backward one put every lobe half a picosecond late.
  function automatic void precompute();
    string front, name;
    int taps, pulse, length;
    real h [$];
    real emf [$];
    front = (FRONT == gelic_channel::DATA) ? "frontend_mv_per_mv" : "clock_frontend_mv_per_mv";
    h = gelic_params::tables[front];
    taps = gelic_params::count(front);
    pulse = gelic_params::count("driver_long_one_ma");
    length = pulse + taps;
    if (length > gelic_channel::RESPONSE_MAX) $fatal(1, "preamp: a %0d ps response is too long", length);
    for (int shape = 0; shape < 2; shape++)
      for (int value = 0; value < 2; value++) begin
        real current [$];
        name = {shape == 0 ? "driver_long_" : "driver_short_", value != 0 ? "one_ma" : "zero_ma"};
        if (gelic_params::count(name) != pulse) $fatal(1, "preamp: %s is not %0d ps long", name, pulse);
        current = gelic_params::tables[name];
        current.push_back(0.0);
        current.push_back(0.0);
        emf.delete();
        emf.push_back(0.5 * current[1]);
        for (int n = 1; n <= pulse; n++) emf.push_back(0.5 * (current[n + 1] - current[n - 1]));
        for (int n = 0; n < length; n++) begin
          real sum;
          sum = 0.0;
          for (int k = (n > pulse ? n - pulse : 0); k < taps && k <= n; k++) sum += h[k] * emf[n - k];
          gelic_channel::response[FRONT][shape][value][n] = sum;
        end
      end
    gelic_channel::response_len[FRONT] = kept_length(length);
    for (int shape = 0; shape < 2; shape++) begin
      int peak;
      peak = 0;
      for (int n = 1; n < length; n++)
        if (gelic_channel::response[FRONT][shape][1][n] > gelic_channel::response[FRONT][shape][1][peak]) peak = n;
      gelic_channel::main_peak[FRONT][shape] = peak;
    end
  endfunction

  // The AC coupling leaves a slow tail that costs a slot of summing every UI. The response is
  // cut where the rest of the tail, one worst sample a UI, adds to at most TAIL of the peak.
  localparam real TAIL = 0.01;

  function automatic int kept_length(int length);
    real peak, rest;
    int kept;
    peak = 0.0;
    for (int n = 0; n < length; n++) peak = (largest(n) > peak) ? largest(n) : peak;
    rest = 0.0;
    kept = length;
    for (int start = length - 100; start >= 0; start -= 100) begin
      real worst;
      worst = 0.0;
      for (int n = start; n < start + 100; n++) worst = (largest(n) > worst) ? largest(n) : worst;
      if (rest + worst > TAIL * peak) break;
      rest += worst;
      kept = start;
    end
    return kept;
  endfunction

  function automatic real largest(int n);
    real most;
    most = 0.0;
    for (int shape = 0; shape < 2; shape++)
      for (int value = 0; value < 2; value++) begin
        real level;
        level = gelic_channel::response[FRONT][shape][value][n];
        if (level < 0.0) level = -level;
        if (level > most) most = level;
      end
    return most;
  endfunction

  function automatic real output_mv(real t_ps, output bit cursor);
    real linear;
    linear = gelic_channel::linear_input(RX, FRONT, t_ps, cursor);
    return sat_mv * $tanh(linear / sat_mv);
  endfunction

  // Every lane shares the tables, so the first lane and the clock lane fill them.
  always @(posedge ready) begin
    sat_mv = gelic_params::value("preamp_sat_mv");
    if (RX == 0 || FRONT == gelic_channel::CLOCK_FRONT) precompute();
  end
endmodule
