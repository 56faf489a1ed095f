`timescale 1ps/1fs
// PRBS7 generator, WIDTH bits a cycle with bit 0 first in time.
// The state holds the last seven bits sent, bit 0 the newest. Even lanes use x^7 + x^6 + 1, so
// b[n] = b[n-6] ^ b[n-7], and odd lanes the reciprocal x^7 + x + 1, so b[n] = b[n-1] ^ b[n-7].
// Loading puts the state just after the run of seven ones, which is where a frame starts.
module prbs7_gen #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             rst_n,    // released in clk
  input  logic             reciprocal,
  input  logic             enable,
  input  logic             load,
  output logic [WIDTH-1:0] bits
);
  localparam logic [6:0] SEED = 7'h7f;

  function automatic logic [WIDTH+6:0] advance(input logic [6:0] origin, input logic odd_polynomial);
    logic [6:0]       history;
    logic [WIDTH-1:0] out;
    history = origin;
    for (int step = 0; step < WIDTH; step++) begin
      out[step] = odd_polynomial ? (history[0] ^ history[6]) : (history[5] ^ history[6]);
      history   = {history[5:0], out[step]};
    end
    return {history, out};
  endfunction

  logic [6:0] state, next_state;

  assign {next_state, bits} = advance(state, reciprocal);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)      state <= SEED;
    else if (load)   state <= SEED;
    else if (enable) state <= next_state;
endmodule
