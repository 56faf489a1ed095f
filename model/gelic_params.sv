`timescale 1ps/1fs
// Characterised parameters, one table a name
package gelic_params;
  real tables[string][$];
  bit  loaded = 1'b0;

  function automatic void load(string path);
    int fd;
    string line;
    int number;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "params: cannot open %s", path);
    tables.delete();
    number = 0;
    while ($fgets(line, fd) != 0) begin
      string words[$];
      int count;
      number++;
      split(line, words);
      if (words.size() == 0 || words[0].getc(0) == "#") continue;
      if (words.size() < 2) $fatal(1, "params line %0d: no count", number);
      count = words[1].atoi();
      if (count < 1 || words.size() != count + 2)
        $fatal(1, "params line %0d: %s holds %0d values, not %0d", number, words[0], words.size() - 2, count);
      for (int i = 0; i < count; i++) tables[words[0]].push_back(words[i + 2].atoreal());
    end
    $fclose(fd);
    if (tables.size() == 0) $fatal(1, "params: %s holds no table", path);
    check();
    loaded = 1'b1;
  endfunction

  function automatic void split(string line, ref string words[$]);
    int start;
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      byte c;
      c = (i < line.len()) ? line.getc(i) : " ";
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) start = i;
    end
  endfunction

  // Names and lengths the model reads, checked once at load; 0 stands for any length. The
  // readers below are kept bare because every call of a function is expanded in place.
  function automatic void check();
    string single [$] = '{"vdd_v", "temp_c", "coil_l_nh", "k_long", "k_short", "k_35um", "k_cross_long",
                          "k_cross_short", "k_cross_35um", "preamp_sat_mv", "noise_mv", "clock_noise_mv",
                          "cal_residue_mv", "ac_tau_ps", "aperture_even_ps", "aperture_odd_ps",
                          "limiter_code_long", "limiter_code_short", "limiter_hyst_long_mv", "limiter_hyst_short_mv",
                          "limiter_offset_long_mv", "limiter_offset_short_mv", "limiter_tau_long_ps",
                          "limiter_tau_short_ps", "limiter_delay_ps",
                          "ring_mhz", "drift_ring_hi_mhz", "drift_ring_lo_mhz"};
    string shaped [$] = '{"driver_long_one_ma", "driver_long_zero_ma", "driver_short_one_ma",
                          "driver_short_zero_ma", "frontend_mv_per_mv", "clock_frontend_mv_per_mv"};
    foreach (single[i]) need(single[i], 1);
    foreach (shaped[i]) need(shaped[i], 0);
    need("trim_mv", 63);
    need("delay_ps", 128);
    need("delay_odd_ps", 128);
    need("clock_path_ps", 2);
    need("tx_shift_long_ps", 8);
    need("tx_shift_short_ps", 8);
    need("skew_ps", 16);
    need("drift_codes", 3);
    need("drift_path_hi_ps", 3);
    need("drift_path_lo_ps", 3);
  endfunction

  function automatic void need(string name, int length);
    if (!tables.exists(name)) $fatal(1, "params: no table %s", name);
    if (length > 0 && tables[name].size() != length)
      $fatal(1, "params: %s holds %0d values, not %0d", name, tables[name].size(), length);
  endfunction

  function automatic int count(string name);
    return tables[name].size();
  endfunction

  function automatic real at(string name, int index);
    return tables[name][index];
  endfunction

  function automatic real value(string name);
    return tables[name][0];
  endfunction

  // linear interpolation on a table's 1 ps grid, zero outside
  function automatic real on_grid(string name, real t_ps);
    int index;
    real fraction;
    if (t_ps < 0.0) return 0.0;
    index = int'($floor(t_ps));
    if (index >= count(name) - 1) return 0.0;
    fraction = t_ps - index;
    return tables[name][index] * (1.0 - fraction) + tables[name][index + 1] * fraction;
  endfunction
endpackage
