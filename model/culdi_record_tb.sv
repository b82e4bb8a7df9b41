// culdi_record_tb: a long record of the real-number sensor reading the aggressor model.
//
// rtl/culdi_agg_ctrl.sv (250 MHz clock, reset for 8 clocks, then the mode asked for) drives
// model/culdi_agg_model.sv, whose primary current feeds model/culdi_model.sv. Writes "t v_pin t i_p" every
// DEC model steps from the end of reset (the columns of ngspice's wrdata of v(pin) and i(vsense)), for
// scripts/model_records.tcl.
// Plusargs: +culdi_params=PATH (the model's), +range=0|1, +en=1..255, +mode=0|1 (repeat, random), +ns=LENGTH
// (after reset, ns), +dec=N, +out=FILE; all but the first required.
`timescale 1ns / 1fs

module culdi_record_tb;
  localparam real STEP = 0.01;   // ns, the model's step

  logic       clk, rst_n, mode, range;
  logic [7:0] d, en;
  logic       trig;
  real        i_p, v_pin, len;
  int         rg, e, md, dec, fd, n;
  string      out;

  culdi_agg_ctrl  ctrl (.clk(clk), .rst_n(rst_n), .mode(mode), .d(d), .trig(trig));
  culdi_agg_model #(.STEP_NS(STEP)) agg (.clk(clk), .d(d), .en(en), .i_p(i_p));
  culdi_model     #(.STEP_NS(STEP)) dut (.i_p(i_p), .range(range), .v_pin(v_pin));

  initial begin
    clk = 1'b0;
    forever #2.0 clk = ~clk;
  end

  initial begin
    if (!$value$plusargs("range=%d", rg) || (rg != 0 && rg != 1)) $fatal(1, "culdi_record_tb: +range=0|1 is required");
    if (!$value$plusargs("en=%d", e) || e < 1 || e > 255) $fatal(1, "culdi_record_tb: +en=1..255 is required");
    if (!$value$plusargs("mode=%d", md) || (md != 0 && md != 1)) $fatal(1, "culdi_record_tb: +mode=0|1 is required");
    if (!$value$plusargs("ns=%g", len) || !(len > 0.0)) $fatal(1, "culdi_record_tb: +ns=LENGTH is required");
    if (!$value$plusargs("dec=%d", dec) || dec < 1) $fatal(1, "culdi_record_tb: +dec=N is required");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "culdi_record_tb: +out=FILE is required");
    range = rg[0];
    en    = e[7:0];
    mode  = md[0];
    rst_n = 1'b0;
    #33.0 rst_n = 1'b1;           // after 8 clocks, 1 ns after the falling clock edge
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "culdi_record_tb: cannot write %s", out);
    #(STEP / 2.0);                // between the model's steps
    for (n = 0; n * STEP * dec <= len; n++) begin
      $fwrite(fd, "%.10e %.10e %.10e %.10e\n", n * STEP * dec * 1e-9, v_pin, n * STEP * dec * 1e-9, i_p);
      #(STEP * dec);
    end
    $fclose(fd);
    $finish;
  end
endmodule
