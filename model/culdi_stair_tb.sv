// culdi_stair_tb: the transfer staircase on the real-number model (the stimulus of the transfer bench).
//
// The primary current is the transfer bench's: zero for 2 ns, then 11 steps of 2 ns of constant di/dt,
// 0, +0.2, -0.2, +0.4, -0.4 ... +1, -1 times the full scale FS (A/s), a triangle of the current between 0 and
// 0.2 k FS x 2 ns; then 1 ns at zero. Writes "t v_pin t i_p" a line every step (the columns of ngspice's
// wrdata of v(pin) and i(vsense)), for scripts/post_transfer.tcl.
// Plusargs: +culdi_params=PATH (the model's), +range=0|1, +fs=FS (A/s), +out=FILE (all required but the
// model's default parameter file).
`timescale 1ns / 1fs

module culdi_stair_tb;
  localparam real STEP = 0.01;   // ns

  real  i_p, v_pin, fs, t;
  logic range;
  int   rg, fd, n;
  string out;

  culdi_model #(.STEP_NS(STEP)) dut (.i_p(i_p), .range(range), .v_pin(v_pin));

  // The transfer bench's primary current at t (ns): corners at 4, 6, 8 ... 24 ns.
  function automatic real stair(input real tn);
    real a1, lvl, tl;
    int k;
    a1 = 0.2 * fs * 2e-9;
    if (tn <= 4.0 || tn >= 24.0) return 0.0;
    k   = int'($floor((tn - 4.0) / 4.0));       // triangle k rises 4k+4 .. 4k+6, falls 4k+6 .. 4k+8
    lvl = (k + 1) * a1;
    tl  = tn - (4.0 + 4.0 * k);
    return (tl <= 2.0) ? lvl * tl / 2.0 : lvl * (4.0 - tl) / 2.0;
  endfunction

  initial begin
    if (!$value$plusargs("range=%d", rg)) $fatal(1, "culdi_stair_tb: +range=0|1 is required");
    if (!$value$plusargs("fs=%g", fs)) $fatal(1, "culdi_stair_tb: +fs=FS (A/s) is required");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "culdi_stair_tb: +out=FILE is required");
    if (rg != 0 && rg != 1) $fatal(1, "culdi_stair_tb: +range must be 0 or 1");
    if (!(fs > 0.0)) $fatal(1, "culdi_stair_tb: +fs must be positive");
    range = rg[0];
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "culdi_stair_tb: cannot write %s", out);
    i_p = 0.0;
    // Sample after the model's step at the same time: the model reads i_p at n STEP and updates v_pin.
    for (n = 0; n <= 2500; n++) begin
      t = n * STEP;
      #(STEP / 2.0);
      $fwrite(fd, "%.10e %.10e %.10e %.10e\n", t * 1e-9, v_pin, t * 1e-9, i_p);
      i_p = stair((n + 1) * STEP);
      #(STEP / 2.0);
    end
    $fclose(fd);
    $finish;
  end
endmodule
