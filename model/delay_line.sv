`timescale 1ps/1fs
// Per-lane delay line: the even clock rises delay_ps after the forwarded clock falls, the odd clock
// delay_odd_ps plus skew_ps after it rises, as the line's 19 inversions give it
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
  real delay_now [128];
  real odd_table [128];
  real odd_now [128];
  real skew_table [16];
  real vdd_v = 0.0;
  real table_vdd_v = -1.0;
  int  now_code = 0;

  initial begin
    ck = 1'b0;
    ckb = 1'b1;
  end

  function automatic int thermometer_code();
    int ones;
    ones = $countones(enable);
    if (enable != (127'(1) << ones) - 127'(1)) $error("delay_line: enables %h are no thermometer code", enable);
    return ones;
  endfunction

  // The drift table covers the limiter, buffer, wire and line, and the whole move is put here:
  // the path at a supply is linear between the two characterised ones, and in the code
  // between the three characterised codes.
  real path_high [128];
  real path_low [128];

  function automatic void drift_tables();
    for (int at_code = 0; at_code < 128; at_code++) begin
      int i;
      real first, last, fraction;
      i = (at_code <= gelic_params::at("drift_codes", 1)) ? 0 : 1;
      first = gelic_params::at("drift_codes", i);
      last = gelic_params::at("drift_codes", i + 1);
      fraction = (at_code - first) / (last - first);
      path_high[at_code] = gelic_params::at("drift_path_hi_ps", i) * (1.0 - fraction)
                         + gelic_params::at("drift_path_hi_ps", i + 1) * fraction;
      path_low[at_code] = gelic_params::at("drift_path_lo_ps", i) * (1.0 - fraction)
                        + gelic_params::at("drift_path_lo_ps", i + 1) * fraction;
    end
  endfunction

  function automatic real path_ps(int at_code, real supply_v);
    return path_low[at_code] + (path_high[at_code] - path_low[at_code]) * (supply_v - 0.665) / (0.735 - 0.665);
  endfunction

  function automatic void moved_delays();
    for (int at_code = 0; at_code < 128; at_code++) begin
      real moved;
      moved = 0.0;
      if (gelic_env::rx_vdd_v != 0.0) moved = path_ps(at_code, gelic_env::rx_vdd_v) - path_ps(at_code, vdd_v);
      delay_now[at_code] = delay_table[at_code] + moved;
      odd_now[at_code] = odd_table[at_code] + moved;
    end
    table_vdd_v = gelic_env::rx_vdd_v;
  endfunction

  function automatic real delay_ps();
    if (gelic_env::rx_vdd_v != table_vdd_v) moved_delays();
    return delay_now[now_code];
  endfunction

  function automatic real odd_delay_ps();
    if (gelic_env::rx_vdd_v != table_vdd_v) moved_delays();
    return odd_now[now_code];
  endfunction

  function automatic real skew_ps();
    return skew_table[int'($signed(skew)) + 8];
  endfunction

  // A shorter code must not put an output edge ahead of one already on its way.
  function automatic real even_at(real delay);
    real when;
    when = $realtime + delay;
    if (when < even_free + 1.0) when = even_free + 1.0;
    even_free = when;
    return when - $realtime;
  endfunction

  function automatic real odd_at(real delay);
    real when;
    when = $realtime + delay;
    if (when < odd_free + 1.0) when = odd_free + 1.0;
    odd_free = when;
    return when - $realtime;
  endfunction

  always @(posedge ready) begin
    for (int i = 0; i < 128; i++) delay_table[i] = gelic_params::at("delay_ps", i);
    for (int i = 0; i < 128; i++) odd_table[i] = gelic_params::at("delay_odd_ps", i);
    for (int i = 0; i < 16; i++) skew_table[i] = gelic_params::at("skew_ps", i);
    vdd_v = gelic_params::value("vdd_v");
    drift_tables();
    moved_delays();
  end

  always @(enable) now_code = thermometer_code();

  // Each clock's falling edge is taken with its rising edge's delay from the other input edge.
  always @(negedge ck_in) begin
    real even_wait, odd_wait;
    even_wait = even_at(delay_ps());
    odd_wait = odd_at(odd_delay_ps() + skew_ps());
    fork begin automatic real w = even_wait; #(w) ck = 1'b1; end join_none
    fork begin automatic real w = odd_wait; #(w) ckb = 1'b0; end join_none
  end

  always @(posedge ck_in) begin
    real even_wait, odd_wait;
    even_wait = even_at(delay_ps());
    odd_wait = odd_at(odd_delay_ps() + skew_ps());
    fork begin automatic real w = even_wait; #(w) ck = 1'b0; end join_none
    fork begin automatic real w = odd_wait; #(w) ckb = 1'b1; end join_none
  end
endmodule
