`timescale 1ps/1fs
// Offset SAR against the known steps, one case a slicer
// (case lines: cancelling code in tenths, final code, cal_fail, then the code at each of the six steps)
module tb_offset_cal;
  localparam int LANES = 8;
  localparam int SLICERS = 16;

  logic ref_clk = 0;
  logic rst_n = 1;
  always #800 ref_clk = !ref_clk;

  integer failures = 0;
  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %s", message);
  endtask

  logic                  start = 0, stop = 0, done, cal_mute, dwell_start, trim_we;
  logic [LANES-1:0]      dwell_done = '0;
  logic [LANES-1:0][5:0] ones_even, ones_odd, trim_even, trim_odd;
  logic [LANES-1:0][5:0] held_even, held_odd;
  logic [SLICERS-1:0]    cal_fail;

  offset_cal dut (
    .ref_clk, .rst_n, .start, .stop, .done, .cal_mute, .dwell_start, .dwell_done, .ones_even, .ones_odd,
    .trim_we, .trim_even, .trim_odd, .cal_fail
  );

  // slicer s gives a one while its trim is below its cancelling code
  integer cancelling [SLICERS];
  integer final_code [SLICERS];
  integer final_fail [SLICERS];
  integer steps [SLICERS][6];
  integer seen [SLICERS][6];
  integer dwells = 0;
  integer ones_high = 32, ones_low = 0;
  logic [LANES-1:0] silent = '0;

  function automatic integer trim_of(input integer slicer);
    return slicer % 2 == 0 ? $signed(held_even[slicer / 2]) : $signed(held_odd[slicer / 2]);
  endfunction

  always @(posedge ref_clk) if (trim_we) begin
    held_even <= trim_even;
    held_odd <= trim_odd;
  end

  always @(posedge ref_clk) if (dwell_start) begin
    if (!cal_mute) fail("dwell without cal_mute");
    repeat (12) @(posedge ref_clk);
    for (int s = 0; s < SLICERS; s++) begin
      if (dwells < 6) seen[s][dwells] = trim_of(s);
      if (s % 2 == 0) ones_even[s / 2] <= 6'(10 * trim_of(s) < cancelling[s] ? ones_high : ones_low);
      else            ones_odd[s / 2]  <= 6'(10 * trim_of(s) < cancelling[s] ? ones_high : ones_low);
    end
    dwells = dwells + 1;
    dwell_done <= ~silent;
    @(posedge ref_clk);
    dwell_done <= '0;
  end

  task automatic calibrate(input string name, input logic [LANES-1:0] quiet);
    integer cycles;
    silent = quiet;
    dwells = 0;
    @(posedge ref_clk);
    start <= 1;
    @(posedge ref_clk);
    start <= 0;
    cycles = 0;
    while (!done && cycles < 2000) begin
      @(posedge ref_clk);
      cycles = cycles + 1;
    end
    repeat (2) @(posedge ref_clk);
    if (cycles > 625) fail($sformatf("%s: %0d ref cycles, over 1 us", name, cycles));
    if (cal_mute) fail($sformatf("%s: cal_mute left on", name));
    for (int s = 0; s < SLICERS; s++) begin
      if (quiet[s / 2]) begin
        if (!cal_fail[s] || trim_of(s) != 0) fail($sformatf("%s: silent slicer %0d gave %0d, cal_fail %0d", name, s, trim_of(s), cal_fail[s]));
      end else begin
        for (int step = 0; step < 6; step++)
          if (seen[s][step] != steps[s][step])
            fail($sformatf("%s: slicer %0d step %0d at %0d, expected %0d", name, s, step, seen[s][step], steps[s][step]));
        if (trim_of(s) != final_code[s] || cal_fail[s] != final_fail[s])
          fail($sformatf("%s: slicer %0d ended at %0d cal_fail %0d, expected %0d %0d", name, s, trim_of(s), cal_fail[s],
                         final_code[s], final_fail[s]));
      end
    end
    $display("%s: %0d dwells, %0d ref cycles, cal_fail %b", name, dwells, cycles, cal_fail);
  endtask

  integer file, count, cases = 0;
  integer step0, step1, step2, step3, step4, step5;
  string  path;

  initial begin
    #1 rst_n = 0;
    if (!$value$plusargs("cases=%s", path)) begin
      $display("FAILED offset_cal: no +cases= file");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAILED offset_cal: cannot open %s", path);
      $finish;
    end
    while (cases < SLICERS) begin
      count = $fscanf(file, "%d %d %d %d %d %d %d %d %d\n", cancelling[cases], final_code[cases], final_fail[cases],
                      step0, step1, step2, step3, step4, step5);
      if (count != 9) break;
      steps[cases][0] = step0;
      steps[cases][1] = step1;
      steps[cases][2] = step2;
      steps[cases][3] = step3;
      steps[cases][4] = step4;
      steps[cases][5] = step5;
      cases = cases + 1;
    end
    $fclose(file);
    if (cases != SLICERS) begin
      $display("FAILED offset_cal: %0d of %0d cases read", cases, SLICERS);
      $finish;
    end

    repeat (3) @(posedge ref_clk);
    rst_n = 1;
    repeat (3) @(posedge ref_clk);
    calibrate("full counts", '0);
    ones_high = 17;
    ones_low = 16;
    calibrate("counts either side of the majority", '0);
    ones_high = 32;
    ones_low = 0;
    calibrate("lane 3 silent", 8'b0000_1000);

    if (failures == 0) $display("PASS");
    else $display("FAILED offset_cal: %0d failures", failures);
    $finish;
  end
endmodule
