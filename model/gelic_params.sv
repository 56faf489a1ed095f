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

  function automatic int count(string name);
    if (!tables.exists(name)) $fatal(1, "params: no table %s", name);
    return tables[name].size();
  endfunction

  function automatic real at(string name, int index);
    if (index < 0 || index >= count(name)) $fatal(1, "params: %s has no entry %0d", name, index);
    return tables[name][index];
  endfunction

  function automatic real value(string name);
    if (count(name) != 1) $fatal(1, "params: %s is not a single value", name);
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
