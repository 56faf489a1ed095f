`timescale 1ps/1fs
// Delay code to the delay line's active-low thermometer enables, enable_b[k] = 0 when k <= code
module thermo_decode (
  input  logic [6:0]   code,
  output logic [127:1] enable_b
);
  always_comb
    for (int k = 1; k <= 127; k++) enable_b[k] = (8'(k) > {1'b0, code});
endmodule
