`timescale 1ps/1fs
// Active-low thermometer decode, enable_b[k] = 0 when k <= code, for every code and the named ones printed
module tb_thermo_decode;
  logic [6:0]   code;
  logic [127:1] enable_b;
  int           failures = 0;

  thermo_decode dut (.*);

  initial begin
    for (int value = 0; value < 128; value++) begin
      int lows;
      code = 7'(value);
      #1;
      lows = 0;
      for (int k = 1; k <= 127; k++) begin
        lows += !enable_b[k];
        if (enable_b[k] !== (k > value)) begin
          failures++;
          $display("FAIL code %0d eb%0d = %b", value, k, enable_b[k]);
        end
      end
      if (value == 0 || value == 1 || value == 64 || value == 126 || value == 127)
        $display("code %0d: %0d enables low, eb1 %b, eb%0d %b, eb127 %b", value, lows, enable_b[1],
                 value > 0 ? value : 1, enable_b[value > 0 ? value : 1], enable_b[127]);
    end
    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
