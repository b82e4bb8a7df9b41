// culdi_agg_reset_tb: reset test of the aggressor's control logic in Icarus.
//
// From power-up (every flop and input unknown, the clock running), rst_n is asserted at 1 ns. From 0.1 ns after
// that, every output (d[7:0], trig) is sampled at every change and at every falling clock edge: through 3 clocks
// of reset, then 160 clocks of random mode, 40 of repeat mode and 40 more of random mode. Any X or Z counts,
// bit by bit. Prints "reset_unknown = N" (unknown output bits seen) and "samples = N".
// Compiled on the RTL, or with +define+GATE on Yosys's sg13g2_stdcell netlist (module culdi_agg_ctrl with
// scalar ports vdd vss clk rst_n mode d0..d7 trig) and the kit's Verilog cell models.
`timescale 1ns / 1ps

module culdi_agg_reset_tb;

  logic       clk = 1'b0, rst_n = 1'bx, mode = 1'bx;
  wire  [7:0] d;
  wire        trig;

`ifdef GATE
  wire vdd = 1'b1, vss = 1'b0;
  culdi_agg_ctrl dut (.vdd(vdd), .vss(vss), .clk(clk), .rst_n(rst_n), .mode(mode),
    .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]), .d4(d[4]), .d5(d[5]), .d6(d[6]), .d7(d[7]), .trig(trig));
`else
  culdi_agg_ctrl dut (.clk(clk), .rst_n(rst_n), .mode(mode), .d(d), .trig(trig));
`endif

  always #2 clk = ~clk;   // 250 MHz

  integer unknown = 0, samples = 0;
  logic   watch = 1'b0;

  task automatic sample();
    samples++;
    for (int k = 0; k < 8; k++) if ($isunknown(d[k])) unknown++;
    if ($isunknown(trig)) unknown++;
  endtask

  always @(d or trig) if (watch) #0 sample();
  always @(negedge clk) if (watch) sample();

  initial begin
    #1 rst_n = 1'b0;          // asserted; mode still unknown
    #0.1 watch = 1'b1;
    sample();
    @(negedge clk) mode = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (160) @(negedge clk);
    mode = 1'b0;
    repeat (40) @(negedge clk);
    mode = 1'b1;
    repeat (40) @(negedge clk);
    watch = 1'b0;
    $display("samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
