// culdi_agg_tb: self-checking bench of the aggressor's control logic around the model.
//
// rtl/culdi_agg_ctrl.sv drives the aggressor model (model/culdi_agg_model.sv) through its enables en[7:0]; the
// aggressor's primary current drives the sensor model (model/culdi_model.sv, parameter file by
// +culdi_params=PATH) on the range input. Clock 250 MHz, as on the analog benches.
//
// Checks, each miss counted:
//   reset   d = 0 and trig = 0 while rst_n is low.
//   repeat  mode 0: every d[k] toggles every clock (16 clocks), so every enabled chain d[k] & en[k] does.
//   random  mode 1 from reset: d[6:0] follows x^7 + x^6 + 1 with XNOR feedback, d[7] is d[6] a clock later
//           (a reference register of the bench, 128 clocks); the state of d[6:0] runs 127 distinct states and
//           is back at its start after 127 clocks, never all ones. From all ones (repeat mode, an odd number of
//           clocks from reset) it leaves that state on the next clock and runs the same 127-cycle.
//   trig    rises every 32 clocks and is high for 16, watched through every run while rst_n is high.
//   model   en = 0 leaves the pin quiet (every |v_pin| below 1 % of the en = 1 swing, before any other
//           pattern); the peak-to-peak pin swing of chain k alone (en = 2^k, wide, repeat mode) is 2^k times
//           chain 0's within 15 % for k = 1 to 5, and grows with k up to 7; for the same en (4) the fine
//           range's swing is 3.0 to 7.0 times the wide range's (the tolerance is derived below, at the check).
// Prints "name = value" lines of the measured swings, then "failures = N" last.
`timescale 1ns / 1ps

module culdi_agg_tb;

  localparam real TCLK = 4.0;   // ns, 250 MHz

  logic       clk = 1'b0, rst_n = 1'b1, mode = 1'b0, range = 1'b0;
  logic [7:0] d, en = 8'h00;
  logic       trig;
  real        i_p, v_pin;

  culdi_agg_ctrl  u_ctrl (.clk(clk), .rst_n(rst_n), .mode(mode), .d(d), .trig(trig));
  culdi_agg_model u_agg  (.clk(clk), .d(d), .en(en), .i_p(i_p));
  culdi_model     u_sen  (.i_p(i_p), .range(range), .v_pin(v_pin));

  always #(TCLK / 2.0) clk = ~clk;

  integer failures = 0;

  task automatic miss(input string what);
    failures++;
    if (failures <= 20) $display("MISS at %0t ps: %s", $time, what);
  endtask

  // The pin's extremes while measuring.
  logic meas = 1'b0;
  real  vmax, vmin;
  always @(v_pin) if (meas) begin
    if (v_pin > vmax) vmax = v_pin;
    if (v_pin < vmin) vmin = v_pin;
  end

  // Peak-to-peak pin swing with enables e on range r in repeat mode: 4 clocks to settle (the chain's poles are
  // below 0.2 ns, the rail's ring 0.6 ns; the high-passes, 3 to 30 kHz, only shift the level), 4 measured (two
  // periods of the pattern).
  task automatic swing(input logic [7:0] e, input logic r, output real pp);
    @(negedge clk);
    mode  = 1'b0;
    en    = e;
    range = r;
    repeat (4) @(negedge clk);
    vmax = -1e9;  vmin = 1e9;  meas = 1'b1;
    repeat (4) @(negedge clk);
    meas = 1'b0;
    pp = vmax - vmin;
  endtask

  // Reset for 3 clocks; mode is set to m while rst_n is low.
  task automatic reset(input logic m);
    @(negedge clk);
    rst_n = 1'b0;
    mode  = m;
    #1;
    if (d !== 8'h00) miss($sformatf("d = %b during reset", d));
    if (trig !== 1'b0) miss($sformatf("trig = %b during reset", trig));
    repeat (2) @(negedge clk);
    if (d !== 8'h00 || trig !== 1'b0) miss($sformatf("d = %b, trig = %b during reset", d, trig));
    rst_n = 1'b1;
  endtask

  // The reference LFSR: the state s[6:0] moves up one stage, the new s[0] is the XNOR of stages 7 and 6
  // (x^7 + x^6 + 1), or 0 from the lock-up state s = all ones (its guard); d[7] follows s[6] a clock later.
  function automatic logic [7:0] lfsr_next(input logic [7:0] x);
    return {x[6:0], (x[6:0] == 7'h7f) ? 1'b0 : ~(x[6] ^ x[5])};
  endfunction

  // Random mode for 128 clocks against the reference from d's present value; checks the cycle of d[6:0]. From
  // the lock-up state the first clock leaves it (the guard), so the cycle is counted from clock 1.
  task automatic random_run(input string tag);
    logic [7:0] ref_d, start;
    bit seen [0:127];
    integer distinct, back;
    foreach (seen[i]) seen[i] = 0;
    mode = 1'b1;
    ref_d = d;
    distinct = 0;
    back = 0;
    start = 8'hxx;
    for (int n = 1; n <= 128; n++) begin
      @(negedge clk);
      ref_d = lfsr_next(ref_d);
      if (d !== ref_d) miss($sformatf("%s clock %0d: d = %b, the LFSR gives %b", tag, n, d, ref_d));
      if (n > 1 && d[6:0] === 7'h7f) miss($sformatf("%s clock %0d: d[6:0] in the lock-up state", tag, n));
      if (n == 1) start = d;
      if (n >= 1 && n <= 127 && !$isunknown(d)) if (!seen[d[6:0]]) begin seen[d[6:0]] = 1; distinct++; end
      if (n > 1 && back == 0 && d[6:0] === start[6:0]) back = n - 1;
      if (n == 1 && d[6:0] === 7'h7f) miss($sformatf("%s: d[6:0] still all ones a clock on", tag));
    end
    if (distinct != 127) miss($sformatf("%s: %0d distinct states in 127 clocks (want 127)", tag, distinct));
    if (back != 127) miss($sformatf("%s: d[6:0] back at its start after %0d clocks (want 127)", tag, back));
    $display("%s_period = %0d", tag, back);
  endtask

  // trig, watched all along while rst_n is high: each rise 32 clocks after the last, high 16 clocks of them.
  integer t_clocks = -1, t_high = 0, t_rises = 0;
  logic   t_last = 1'b0;
  always @(negedge clk) begin
    if (rst_n !== 1'b1) begin
      t_clocks = -1;  t_high = 0;  t_last = 1'b0;
    end else begin
      if ($isunknown(trig)) miss("trig unknown");
      if (t_clocks >= 0) t_clocks++;
      if (trig === 1'b1) t_high++;
      if (t_last === 1'b0 && trig === 1'b1) begin
        if (t_clocks >= 0 && t_clocks != 32) miss($sformatf("trig rose %0d clocks after its last rise", t_clocks));
        if (t_clocks >= 0 && t_high != 16) miss($sformatf("trig high for %0d of 32 clocks", t_high));
        if (t_clocks >= 0) t_rises++;
        t_clocks = 0;  t_high = 0;
      end
      t_last = trig;
    end
  end

  real quiet, pp_chain [0:7], pp_wide, pp_fine, ratio;

  initial begin
    // --- reset, then en = 0 in both modes: the pin stays quiet (before any pattern reached the model)
    reset(1'b0);
    meas = 1'b1;  vmax = -1e9;  vmin = 1e9;
    mode = 1'b0;  repeat (16) @(negedge clk);
    mode = 1'b1;  repeat (16) @(negedge clk);
    meas = 1'b0;
    quiet = (vmax > -vmin) ? vmax : -vmin;
    if (vmax < vmin) quiet = 0.0;   // v_pin never changed

    // --- repeat mode: every d[k], and so every enabled chain, toggles every clock
    reset(1'b0);
    en = 8'hff;
    begin
      logic [7:0] dp;
      @(negedge clk);
      mode = 1'b0;
      @(negedge clk);
      for (int n = 0; n < 16; n++) begin
        dp = d;
        @(negedge clk);
        if ((d ^ dp) !== 8'hff) miss($sformatf("repeat: d went %b -> %b", dp, d));
        if (((d & en) ^ (dp & en)) !== en) miss("repeat: an enabled chain did not toggle");
      end
    end
    en = 8'h00;

    // --- random mode from reset, then from the lock-up state
    reset(1'b1);
    random_run("random");
    reset(1'b0);
    @(negedge clk);   // one clock of repeat mode from all zeros: all ones
    if (d[6:0] !== 7'h7f) miss($sformatf("repeat: d = %b one clock after reset (want all ones)", d));
    random_run("lockup");

    // --- the model: each chain alone, wide range (repeat mode)
    reset(1'b0);
    for (int k = 0; k < 8; k++) begin
      swing(8'h01 << k, 1'b0, pp_chain[k]);
      $display("swing_chain%0d_mv = %.4f", k, 1e3 * pp_chain[k]);
    end
    $display("quiet_mv = %.6f", 1e3 * quiet);
    if (!(pp_chain[0] > 0.0)) miss("chain 0 alone gives no pin swing");
    if (!(quiet < 0.01 * pp_chain[0])) miss($sformatf("en = 0: |v_pin| reached %g V", quiet));
    // Chain k weighs 2^k least units; up to k = 5 (32 units, about 60 % of the wide full scale at the repeat
    // pattern's peak) the chain is within its linearity row (3 % FS) and each stage's tanh limit bends the peak
    // by a few %; 15 % still catches a chain of the wrong weight (a factor 2) or a swapped enable bit.
    for (int k = 1; k < 6; k++)
      if (!(pp_chain[k] > 0.85 * (2.0 ** k) * pp_chain[0] && pp_chain[k] < 1.15 * (2.0 ** k) * pp_chain[0]))
        miss($sformatf("chain %0d alone swings %.3f mV, %.2f times chain 0 (want %0d)", k, 1e3 * pp_chain[k],
                       pp_chain[k] / pp_chain[0], 1 << k));
    for (int k = 1; k < 8; k++)
      if (!(pp_chain[k] > pp_chain[k - 1])) miss($sformatf("chain %0d alone swings no more than chain %0d", k, k - 1));

    // --- range: fine against wide at en = 4 (a tenth of the fine full scale: no stage near its limit)
    swing(8'h04, 1'b0, pp_wide);
    swing(8'h04, 1'b1, pp_fine);
    ratio = pp_fine / pp_wide;
    $display("swing_wide_en4_mv = %.4f", 1e3 * pp_wide);
    $display("swing_fine_en4_mv = %.4f", 1e3 * pp_fine);
    $display("ratio_fine_wide = %.4f", ratio);
    // The transfers are 1.00 and 0.20 mV per mA/ns (5x) at low frequency. The repeat pattern's edges reach
    // past both ranges' bandwidths; the fine range's is the narrower (0.92 against 1.43 GHz at tt, the chain
    // on the schematic), which takes its peak down by up to that ratio, 0.65: 5 x 0.65 = 3.2, held to 3.0 for
    // the model's fit. Above, the transfer rows' widest ratio, 1.20 / 0.16 = 7.5, held to 7.0. A range input
    // that does not reach the model gives 1, a swapped one 0.2, a gain slip of 2 either way 2.5 or 10.
    if (!(ratio >= 3.0 && ratio <= 7.0)) miss($sformatf("fine / wide swing at en = 4 is %.3f (want 3.0 to 7.0)", ratio));

    // trig periods seen whole (random mode's two runs give 3 each)
    $display("trig_periods = %0d", t_rises);
    if (t_rises < 6) miss($sformatf("trig went through %0d whole periods (want 6 or more)", t_rises));

    $display("failures = %0d", failures);
    $finish;
  end

  // A bench that hangs is a failure, never a pass.
  initial begin
    #200000;
    $display("MISS: the bench did not finish in 200 us");
    $display("failures = %0d", failures + 1);
    $fatal(1, "time-out");
  end

endmodule
