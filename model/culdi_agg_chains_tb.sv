// culdi_agg_chains_tb: the aggressor model's primary current, chain by chain, for the system benches' choice of
// the aggressor setting (scripts/en_model.tcl).
//
// rtl/culdi_agg_ctrl.sv drives eight copies of model/culdi_agg_model.sv, copy k with chain k alone enabled
// (en = 1 << k), so that column k is chain k's share of the primary current; the model is linear in its enabled
// weight, so any setting's current is the sum of the columns of its set bits. The clock and reset follow the
// system benches (benches/system.inc): 250 MHz with its first rising edge at 1 ns, rst_n low until +trst.
// Writes "t i_0 t i_1 ... t i_7" (s, A; the column pairs of ngspice's wrdata) every model step from t = 0 to +ns.
// Plusargs: +mode=0|1 (repeat, random), +trst=NS (reset release), +ns=LENGTH, +out=FILE; all required.
`timescale 1ns / 1fs

module culdi_agg_chains_tb;
  localparam real STEP = 0.01;   // ns, the model's step

  logic       clk, rst_n, mode;
  logic [7:0] d;
  logic       trig;
  real        i_k [8];
  real        trst, len;
  int         md, fd, n;
  string      out;

  culdi_agg_ctrl ctrl (.clk(clk), .rst_n(rst_n), .mode(mode), .d(d), .trig(trig));

  for (genvar k = 0; k < 8; k++) begin : chain
    real i_p;
    culdi_agg_model #(.STEP_NS(STEP)) agg (.clk(clk), .d(d), .en(8'(1 << k)), .i_p(i_p));
    always @(i_p) i_k[k] = i_p;
  end

  initial begin
    clk = 1'b0;
    #1.0 clk = 1'b1;
    forever #2.0 clk = ~clk;
  end

  initial begin
    if (!$value$plusargs("mode=%d", md) || (md != 0 && md != 1)) $fatal(1, "culdi_agg_chains_tb: +mode=0|1 is required");
    if (!$value$plusargs("trst=%g", trst) || !(trst > 0.0)) $fatal(1, "culdi_agg_chains_tb: +trst=NS is required");
    if (!$value$plusargs("ns=%g", len) || !(len > trst)) $fatal(1, "culdi_agg_chains_tb: +ns=LENGTH (after +trst) is required");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "culdi_agg_chains_tb: +out=FILE is required");
    mode  = md[0];
    rst_n = 1'b0;
    for (int k = 0; k < 8; k++) i_k[k] = 0.0;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "culdi_agg_chains_tb: cannot write %s", out);
    fork
      begin #(trst) rst_n = 1'b1; end
    join_none
    #(STEP / 2.0);                // between the model's steps
    for (n = 0; n * STEP <= len; n++) begin
      for (int k = 0; k < 8; k++) $fwrite(fd, "%s%.10e %.10e", k ? " " : "", n * STEP * 1e-9, i_k[k]);
      $fwrite(fd, "\n");
      #(STEP);
    end
    $fclose(fd);
    $finish;
  end
endmodule
