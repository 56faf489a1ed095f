`timescale 1ps/1fs
// Prints the front end's pulse response tables for a params file
module response_unit;
  logic ready = 1'b0;

  preamp #(.RX(0), .FRONT(gelic_channel::DATA)) u_preamp (.ready(ready));

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "response_unit: no +params");
    gelic_params::load(path);
    #1 ready = 1'b1;
    #1;
    for (int shape = 0; shape < 2; shape++)
      for (int value = 0; value < 2; value++) begin
        string line;
        line = $sformatf("response %0d %0d", shape, value);
        for (int n = 0; n < gelic_channel::response_len[gelic_channel::DATA]; n++)
          line = {line, $sformatf(" %0.6f", gelic_channel::response[gelic_channel::DATA][shape][value][n])};
        $display("%s", line);
      end
    $finish;
  end
endmodule
