`timescale 1ps/1fs
// Tracker against the tracking rule's known answers (one case a line: c0 f0 f1 k current code clipped)
module tb_tracker;
  localparam int LANES = 8;

  logic ref_clk = 0;
  logic ring_clk = 0;
  logic rst_n = 1;
  always #800 ref_clk = !ref_clk;

  integer failures = 0;
  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %s", message);
  endtask

  // ring: exactly `rate` rising edges in every 1024 ref cycles, all well clear of the ref edges
  integer rate = 1000;
  integer phase = 0;
  integer edges;
  always @(posedge ref_clk) begin
    phase = phase + rate;
    edges = phase / 1024;
    phase = phase % 1024;
    repeat (edges) begin
      #100 ring_clk = 1;
      #200 ring_clk = 0;
      #100;
    end
  end

  logic                  run = 0;
  logic [8:0]            track_k = 9'd252;
  logic [LANES-1:0][6:0] delay;
  logic [LANES-1:0]      refresh = '0;
  logic                  write;
  logic [LANES-1:0]      write_lane, track_clipped, held;
  logic [6:0]            write_code;
  logic [15:0]           ring_count;
  integer                writes [LANES];

  tracker #(.PERIOD(1030)) dut (
    .ref_clk, .rst_n, .ring_clk, .run, .track_k, .delay_now (delay), .refresh,
    .write, .write_lane, .write_code, .track_clipped, .held, .ring_count
  );

  always @(posedge ref_clk)
    for (int lane = 0; lane < LANES; lane++)
      if (write && write_lane[lane]) begin
        delay[lane] <= write_code;
        writes[lane] = writes[lane] + 1;
        if (write_code != delay[lane] + 7'd1 && write_code != delay[lane] - 7'd1)
          fail($sformatf("lane %0d jumped from %0d to %0d", lane, delay[lane], write_code));
      end

  task automatic reference(input integer lane, input integer code, input integer frequency);
    // the new rate must fill the whole window, which the synchroniser shifts by two cycles
    rate = frequency;
    repeat (4) @(posedge ref_clk);
    delay[lane] <= 7'(code);
    refresh[lane] <= 1'b1;
    @(posedge ref_clk);
    refresh[lane] <= 1'b0;
    @(posedge ref_clk);
    while (held[lane]) @(posedge ref_clk);
  endtask

  task automatic one_update;
    @(posedge ref_clk);
    while (!dut.count_valid) @(posedge ref_clk);
    @(posedge ref_clk);
    while (dut.state != 0) @(posedge ref_clk);
    repeat (2) @(posedge ref_clk);
  endtask

  integer file, count, cases = 0;
  integer c0, f0, f1, k, current, code, clipped;
  string  path;

  initial begin
    #1 rst_n = 0;
    for (int lane = 0; lane < LANES; lane++) begin
      delay[lane] = 7'd64;
      writes[lane] = 0;
    end
    if (!$value$plusargs("cases=%s", path)) begin
      $display("FAILED tracker: no +cases= file");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAILED tracker: cannot open %s", path);
      $finish;
    end
    repeat (3) @(posedge ref_clk);
    rst_n = 1;
    repeat (3) @(posedge ref_clk);

    // known answers on lane 0
    while (!$feof(file)) begin
      count = $fscanf(file, "%d %d %d %d %d %d %d\n", c0, f0, f1, k, current, code, clipped);
      if (count != 7) begin
        if (count > 0) fail($sformatf("garbled case line after %0d cases", cases));
        break;
      end
      run = 0;
      track_k = 9'(k);
      reference(0, c0, f0);
      if (ring_count != 16'(f0)) fail($sformatf("ring counted %0d, rate %0d", ring_count, f0));
      delay[0] = 7'(current);
      rate = f1;
      run = 1;
      one_update();
      run = 0;
      if (delay[0] != 7'(code) || track_clipped[0] !== 1'(clipped))
        fail($sformatf("c0 %0d f0 %0d f1 %0d k %0d from %0d: code %0d clipped %0d, expected %0d %0d",
                       c0, f0, f1, k, current, delay[0], track_clipped[0], code, clipped));
      cases = cases + 1;
    end
    $fclose(file);
    if (cases < 20) fail($sformatf("only %0d cases read", cases));

    // a recentred code is not pulled back: the write takes f0 again, and the lane holds until then
    track_k = 9'd252;
    reference(1, 50, 1000);
    rate = 1010;
    run = 1;
    one_update();
    if (delay[1] != 7'd53) fail($sformatf("lane 1 tracked to %0d, rule gives 53", delay[1]));
    writes[1] = 0;
    @(posedge ref_clk);
    delay[1] <= 7'd52;
    refresh[1] <= 1'b1;
    @(posedge ref_clk);
    refresh[1] <= 1'b0;
    @(posedge ref_clk);
    if (!held[1]) fail("lane 1 not held after a write");
    while (held[1]) @(posedge ref_clk);
    one_update();
    one_update();
    if (delay[1] != 7'd52 || writes[1] != 0)
      fail($sformatf("recentred lane 1 moved to %0d with %0d writes", delay[1], writes[1]));

    // at the ends of the range the code saturates and stays flagged
    run = 0;
    reference(2, 1, 1000);
    rate = 960;
    run = 1;
    one_update();
    one_update();
    if (delay[2] != 7'd0 || !track_clipped[2]) fail($sformatf("low end: code %0d clipped %0d", delay[2], track_clipped[2]));
    run = 0;
    reference(3, 125, 1000);
    rate = 1040;
    run = 1;
    one_update();
    if (delay[3] != 7'd127 || !track_clipped[3]) fail($sformatf("high end: code %0d clipped %0d", delay[3], track_clipped[3]));
    if (!track_clipped[2]) fail("a new reference cleared another lane's flag");
    run = 0;
    reference(2, 64, 1000);
    if (track_clipped[2]) fail("a new reference kept the old flag");

    $display("%0d known answers", cases);
    if (failures == 0) $display("PASS");
    else $display("FAILED tracker: %0d failures", failures);
    $finish;
  end
endmodule
