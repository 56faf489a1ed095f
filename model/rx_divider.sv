`timescale 1ps/1fs
// TSPC divider of the delayed clock
module rx_divider #(
  parameter int RATIO = 4,
  parameter real DELAY_PS = 15.0
) (
  input  logic ck,
  output logic divided
);
  int count = 0;

  initial divided = 1'b0;

  always @(posedge ck) begin
    count = (count + 1) % RATIO;
    if (count == 0) fork begin #(DELAY_PS) divided = 1'b1; end join_none
    if (count == RATIO / 2) fork begin #(DELAY_PS) divided = 1'b0; end join_none
  end
endmodule
