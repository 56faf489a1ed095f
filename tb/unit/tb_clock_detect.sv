`timescale 1ps/1fs
// Clock detect with the word clock at 625 MHz at several phases, +-200 ppm, stopped, off rate and noisy
module tb_clock_detect;
  logic ref_clk = 0;
  logic word_clk = 0;
  logic rst_n = 1;
  logic enable = 0;
  logic present;
  always #800 ref_clk = !ref_clk;

  clock_detect dut (.ref_clk, .rst_n, .word_clk, .enable, .present);

  integer failures = 0;
  integer seed = 11;

  // word clock: kind 0 periodic, 1 stopped, 2 noise with random half periods
  integer kind = 1;
  real    half = 800.0;

  always begin
    if (kind == 0) begin
      #(half) word_clk = !word_clk;
    end else if (kind == 2) begin
      #(200 + $unsigned($random(seed)) % 2800) word_clk = !word_clk;
    end else begin
      #100;
    end
  end

  task automatic run_case(input string name, input integer clock_kind, input real period, input real phase,
                          input logic expected);
    integer cycles;
    logic   seen;
    rst_n = 0;
    enable = 0;
    kind = 1;
    #(2000);
    // start the word clock phase ps after a ref rising edge
    @(posedge ref_clk);
    #(phase);
    half = period / 2.0;
    kind = clock_kind;
    rst_n = 1;
    repeat (20) @(posedge ref_clk);
    enable = 1;
    seen = 0;
    cycles = 0;
    // 625 ref cycles are the sequencer's 1 us; a bad clock is watched for twice as long
    while (cycles < (expected ? 625 : 1250) && !(expected && present)) begin
      @(posedge ref_clk);
      cycles = cycles + 1;
      if (present) seen = 1;
    end
    if (seen != expected) begin
      failures = failures + 1;
      $display("FAIL %s: present %0d, expected %0d", name, seen, expected);
    end else begin
      $display("%s: present %0d after %0d ref cycles", name, seen, cycles);
    end
    enable = 0;
  endtask

  initial begin
    run_case("625 MHz, phase 0 ps", 0, 1600.0, 0.0, 1);
    run_case("625 MHz, phase 400 ps", 0, 1600.0, 400.0, 1);
    run_case("625 MHz, phase 800 ps", 0, 1600.0, 800.0, 1);
    run_case("625 MHz, phase 1200 ps", 0, 1600.0, 1200.0, 1);
    run_case("625 MHz +200 ppm", 0, 1600.0 / 1.0002, 300.0, 1);
    run_case("625 MHz -200 ppm", 0, 1600.0 / 0.9998, 300.0, 1);
    run_case("625 MHz +0.4 %", 0, 1600.0 / 1.004, 700.0, 1);
    run_case("625 MHz -0.4 %", 0, 1600.0 / 0.996, 700.0, 1);
    run_case("stopped", 1, 1600.0, 0.0, 0);
    run_case("600 MHz", 0, 1e6 / 600.0, 0.0, 0);
    run_case("650 MHz", 0, 1e6 / 650.0, 0.0, 0);
    run_case("625 MHz +1.6 %", 0, 1600.0 / 1.016, 500.0, 0);
    run_case("625 MHz -1.6 %", 0, 1600.0 / 0.984, 500.0, 0);
    run_case("noise", 2, 1600.0, 0.0, 0);
    run_case("1250 MHz", 0, 800.0, 0.0, 0);
    if (failures == 0) $display("PASS");
    else $display("FAILED clock_detect: %0d failures", failures);
    $finish;
  end
endmodule
