`timescale 1ps/1fs
// Four-word asynchronous FIFO from a lane clock to word_rx, with Gray pointers through sync flops.
// Both clocks have the same rate, so the write side writes every word it is given and never looks at the
// read pointer, whose synchronised copy would call the FIFO full when it is not.
// The read side reads whenever its copy of the write pointer shows a word, which sets the latency at two
// to four word periods, and if it ever sees four or more words waiting it goes on from the next word.
module lane_fifo #(
  parameter int WIDTH = 17
) (
  input  logic             write_clk,
  input  logic             write_rst_n,    // released in write_clk
  input  logic             write_en,
  input  logic [WIDTH-1:0] write_data,
  input  logic             read_clk,
  input  logic             read_rst_n,     // released in read_clk
  output logic             read_valid,
  output logic [WIDTH-1:0] read_data
);
  logic [3:0][WIDTH-1:0] memory;

  // write side
  logic [2:0] write_pointer, write_gray;

  always_ff @(posedge write_clk or negedge write_rst_n)
    if (!write_rst_n) begin
      write_pointer <= '0;
      write_gray    <= '0;
      memory        <= '0;
    end else if (write_en) begin
      memory[write_pointer[1:0]] <= write_data;
      write_pointer              <= write_pointer + 1'b1;
      write_gray                 <= (write_pointer + 1'b1) ^ ((write_pointer + 1'b1) >> 1);
    end

  // read side
  logic [2:0] read_pointer, gray_meta, gray_sync, write_seen, waiting;

  always_ff @(posedge read_clk or negedge read_rst_n)
    if (!read_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= write_gray;
      gray_sync <= gray_meta;
    end

  assign write_seen = {gray_sync[2], gray_sync[2] ^ gray_sync[1], gray_sync[2] ^ gray_sync[1] ^ gray_sync[0]};

  assign waiting = write_seen - read_pointer;

  always_ff @(posedge read_clk or negedge read_rst_n)
    if (!read_rst_n) begin
      read_pointer <= '0;
      read_valid   <= 1'b0;
      read_data    <= '0;
    end else if (waiting[2]) begin
      read_pointer <= write_seen;
      read_valid   <= 1'b0;
    end else begin
      read_valid <= (waiting != '0);
      if (waiting != '0) begin
        read_data    <= memory[read_pointer[1:0]];
        read_pointer <= read_pointer + 1'b1;
      end
    end
endmodule
