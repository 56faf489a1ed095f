`timescale 1ps/1fs
// Thermometer decode, e_k = 1 when k <= code, for every code and the named ones printed
module tb_thermo_decode;
  logic [6:0]   code;
  logic [127:1] enable;
  int           failures = 0;

  thermo_decode dut (.*);

  initial begin
    for (int value = 0; value < 128; value++) begin
      int ones;
      code = 7'(value);
      #1;
      ones = 0;
      for (int k = 1; k <= 127; k++) begin
        ones += enable[k];
        if (enable[k] !== (k <= value)) begin
          failures++;
          $display("FAIL code %0d e%0d = %b", value, k, enable[k]);
        end
      end
      if (value == 0 || value == 1 || value == 64 || value == 126 || value == 127)
        $display("code %0d: %0d enables, e1 %b, e%0d %b, e127 %b", value, ones, enable[1],
                 value > 0 ? value : 1, enable[value > 0 ? value : 1], enable[127]);
    end
    if (failures == 0) $display("PASS");
    else $display("FAILED %0d", failures);
    $finish;
  end
endmodule
