// agg_ctrl_tb: known-answer bench of rtl/culdi_agg_ctrl.sv for tests/agg_ctrl.test.
// Prints one "name value" line per figure; the test compares them with the answers.
`timescale 1ns/1ps
module agg_ctrl_tb;
  logic clk = 1'b0, rst_n = 1'b1, mode = 1'b1;
  logic [7:0] d, dprev;
  logic trig;
  logic [7:0] tog [0:299];
  logic [6:0] s0;
  integer n, k, per, cnt, bad, thigh, tper, tlast;

  culdi_agg_ctrl dut (.clk(clk), .rst_n(rst_n), .mode(mode), .d(d), .trig(trig));
  always #2 clk = ~clk;

  // clocks from one register state of d[6:0] to the same again (0 if not within 300)
  task automatic period(output integer p);
    s0 = d[6:0];
    p = 0;
    for (int i = 1; i <= 300 && p == 0; i++) begin
      @(negedge clk);
      if (d[6:0] == s0) p = i;
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #0.5 $display("reset_d %0d", d === 8'h00 ? 0 : 1);
    $display("reset_trig %0d", trig === 1'b0 ? 0 : 1);
    #8 rst_n = 1'b1;
    // random mode from reset
    @(negedge clk);
    period(per);
    $display("period %0d", per);
    dprev = d;
    for (n = 0; n < 254; n++) begin
      @(negedge clk);
      tog[n] = d ^ dprev;
      dprev = d;
    end
    for (k = 0; k < 8; k++) begin
      cnt = 0;
      for (n = 0; n < 127; n++) cnt += tog[n][k];
      $display("toggles%0d %0d", k, cnt);
    end
    bad = 0;
    for (k = 1; k < 8; k++)
      for (n = 0; n < 250; n++)
        if (tog[n + 1][k] !== tog[n][k - 1]) bad++;
    $display("not_shifted %0d", bad);
    // repeat mode: every output toggles every clock
    mode = 1'b0;
    @(negedge clk);
    bad = 0;
    for (n = 0; n < 40; n++) begin
      dprev = d;
      @(negedge clk);
      if (d !== ~dprev) bad++;
    end
    $display("repeat_misses %0d", bad);
    // repeat mode from reset reaches the lock-up state of d[6:0]; random mode must leave it
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    @(negedge clk);
    while (d[6:0] !== 7'h7f) @(negedge clk);
    mode = 1'b1;
    @(negedge clk);
    $display("after_lockup %0d", d);
    period(per);
    $display("period_after_lockup %0d", per);
    // trig: clk / 32, high for 16 clocks
    @(posedge trig);
    tlast = $time;
    thigh = 0;
    @(negedge trig);
    thigh = ($time - tlast) / 4;
    @(posedge trig);
    tper = ($time - tlast) / 4;
    $display("trig_period %0d", tper);
    $display("trig_high %0d", thigh);
    $finish;
  end
endmodule
