`timescale 1ps/1fs
// Clock lane receiver: front end, limiter, buffer and wire, word clock divider, replica ring
module rx_clock (
  input  logic       ready,
  input  logic [1:0] hyst,
  output logic       forwarded,
  output logic       word_clk,
  output logic       ring_clk
);
  logic limited;

  preamp #(.RX(gelic_channel::CLOCK), .FRONT(gelic_channel::CLOCK_FRONT)) u_preamp (.ready(ready));
  limiter u_limiter (.ready(ready), .code(hyst), .ck(limited));
  clock_buffer u_buffer (.ready(ready), .ck_in(limited), .ck_out(forwarded));
  rx_divider #(.RATIO(8)) u_word (.ck(forwarded), .divided(word_clk));
  replica_ring u_ring (.ready(ready), .ring_clk(ring_clk));
endmodule
