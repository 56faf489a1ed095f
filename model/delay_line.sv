`timescale 1ps/1fs
// Per-lane delay line: delay_ps at the thermometer code, skew_ps on the odd clock
module delay_line (
  input  logic         ready,
  input  logic         ck_in,
  input  logic [127:1] enable,
  input  logic [3:0]   skew,
  output logic         ck,
  output logic         ckb
);
  real even_free = 0.0;
  real odd_free = 0.0;
  real delay_table [128];
  real skew_table [16];
  real vdd_v = 0.0;
  int  now_code = 0;

  initial begin
    ck = 1'b0;
    ckb = 1'b1;
  end

  function automatic int thermometer_code();
    int ones;
    ones = 0;
    for (int k = 1; k <= 127; k++) ones += int'(enable[k]);
    for (int k = 1; k <= 127; k++)
      if (enable[k] != (k <= ones)) $error("delay_line %m: enables %h are no thermometer code", enable);
    return ones;
  endfunction

  // whole clock-only path at a supply, linear in the supply between the two characterised ones
  function automatic real path_ps(int at_code, real vdd_v);
    real high, low;
    high = drift_table("drift_path_hi_ps", at_code);
    low = drift_table("drift_path_lo_ps", at_code);
    return low + (high - low) * (vdd_v - 0.665) / (0.735 - 0.665);
  endfunction

  function automatic real drift_table(string name, int at_code);
    for (int i = 0; i < 2; i++) begin
      real first, last;
      first = gelic_params::at("drift_codes", i);
      last = gelic_params::at("drift_codes", i + 1);
      if (at_code <= last || i == 1)
        return gelic_params::at(name, i)
             + (gelic_params::at(name, i + 1) - gelic_params::at(name, i)) * (at_code - first) / (last - first);
    end
    return 0.0;
  endfunction

  // The drift table covers the limiter, buffer, wire and line; the whole move is put here.
  function automatic real delay_ps(int at_code);
    real moved;
    moved = 0.0;
    if (gelic_env::rx_vdd_v != 0.0)
      moved = path_ps(at_code, gelic_env::rx_vdd_v) - path_ps(at_code, vdd_v);
    return delay_table[at_code] + moved;
  endfunction

  function automatic real skew_ps();
    return skew_table[int'($signed(skew)) + 8];
  endfunction

  // A shorter code must not put an output edge ahead of one already on its way.
  function automatic real even_at();
    real when;
    when = $realtime + delay_ps(now_code);
    if (when < even_free + 1.0) when = even_free + 1.0;
    even_free = when;
    return when - $realtime;
  endfunction

  function automatic real odd_at(real extra_ps);
    real when;
    when = $realtime + delay_ps(now_code) + extra_ps;
    if (when < odd_free + 1.0) when = odd_free + 1.0;
    odd_free = when;
    return when - $realtime;
  endfunction

  always @(posedge ready) begin
    if (gelic_params::count("delay_ps") != 128 || gelic_params::count("skew_ps") != 16)
      $fatal(1, "delay_line: delay_ps needs 128 codes and skew_ps 16");
    for (int i = 0; i < 128; i++) delay_table[i] = gelic_params::at("delay_ps", i);
    for (int i = 0; i < 16; i++) skew_table[i] = gelic_params::at("skew_ps", i);
    vdd_v = gelic_params::value("vdd_v");
  end

  always @(enable) now_code = thermometer_code();

  always @(posedge ck_in) begin
    real even_wait, odd_wait;
    even_wait = even_at();
    odd_wait = odd_at(skew_ps());
    fork begin automatic real w = even_wait; #(w) ck = 1'b1; end join_none
    fork begin automatic real w = odd_wait; #(w) ckb = 1'b0; end join_none
  end

  always @(negedge ck_in) begin
    real even_wait, odd_wait;
    even_wait = even_at();
    odd_wait = odd_at(skew_ps());
    fork begin automatic real w = even_wait; #(w) ck = 1'b0; end join_none
    fork begin automatic real w = odd_wait; #(w) ckb = 1'b1; end join_none
  end
endmodule
