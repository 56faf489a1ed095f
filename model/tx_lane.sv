`timescale 1ps/1fs
// One TX lane: serialiser into the coil driver
module tx_lane #(
  parameter int COIL = 0
) (
  input  logic       ready,
  input  logic       ck_tx,
  input  logic [7:0] bits,
  input  logic [3:0] current,
  input  logic [1:0] width
);
  tx_serialiser #(.COIL(COIL)) u_serialiser (.ck_tx(ck_tx), .bits(bits));
  coil_driver #(.COIL(COIL)) u_driver (.ready(ready), .current(current), .width(width));
endmodule
