// culdi_replay_tb: a recorded primary current (a PWL file) through the real-number model.
//
// The file (tests/cases/model_replay.pwl, written by scripts/replay_record.tcl) holds "time current" pairs, s and A,
// one a line, times strictly increasing from 0; "#" lines and blank lines are skipped. The current is the file's
// times +scale, linear between its points and held at its last value, as an ngspice PWL source gives it. Writes
// "t v_pin t i_p" a line every model step from 0 to the file's last time (the columns of ngspice's wrdata of v(pin)
// and i(vsense)), for scripts/model_bench.tcl.
// Plusargs: +culdi_params=PATH (the model's), +pwl=FILE, +scale=K, +range=0|1, +out=FILE (all required but the
// model's default parameter file). A missing or garbled file is fatal.
`timescale 1ns / 1fs

module culdi_replay_tb;
  localparam real STEP = 0.01;   // ns, the model's step

  real   i_p, v_pin, scale, tv, iv, tend;
  real   pt[$], pi[$];
  logic  range;
  int    rg, fd, n, k, lineno, got;
  string pwl, out, line, first;

  culdi_model #(.STEP_NS(STEP)) dut (.i_p(i_p), .range(range), .v_pin(v_pin));

  // The file's current at tn (ns): linear between its points, its last value after them.
  function automatic real current(input real tn);
    real ts;
    ts = tn * 1e-9;
    if (ts >= pt[pt.size() - 1]) return scale * pi[pi.size() - 1];
    while (k + 1 < pt.size() && pt[k + 1] <= ts) k++;
    return scale * (pi[k] + (pi[k + 1] - pi[k]) * (ts - pt[k]) / (pt[k + 1] - pt[k]));
  endfunction

  initial begin
    if (!$value$plusargs("pwl=%s", pwl)) $fatal(1, "culdi_replay_tb: +pwl=FILE is required");
    if (!$value$plusargs("scale=%g", scale)) $fatal(1, "culdi_replay_tb: +scale=K is required");
    if (!$value$plusargs("range=%d", rg) || (rg != 0 && rg != 1)) $fatal(1, "culdi_replay_tb: +range=0|1 is required");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "culdi_replay_tb: +out=FILE is required");
    range = rg[0];
    fd = $fopen(pwl, "r");
    if (fd == 0) $fatal(1, "culdi_replay_tb: cannot open %s", pwl);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      got = $fgets(line, fd);
      lineno++;
      if (got <= 0) continue;
      first = "";
      got = $sscanf(line, "%s", first);
      if (got < 1 || first.len() == 0 || first.substr(0, 0) == "#") continue;
      got = $sscanf(line, "%g %g %s", tv, iv, first);
      if (got != 2 || tv != tv || iv != iv)
        $fatal(1, "culdi_replay_tb: %s line %0d is not \"time current\": %s", pwl, lineno, line);
      if (pt.size() == 0 ? tv != 0.0 : tv <= pt[pt.size() - 1])
        $fatal(1, "culdi_replay_tb: %s line %0d: the times must rise from 0", pwl, lineno);
      pt.push_back(tv);
      pi.push_back(iv);
    end
    $fclose(fd);
    if (pt.size() < 2) $fatal(1, "culdi_replay_tb: %s holds %0d points", pwl, pt.size());
    tend = pt[pt.size() - 1] * 1e9;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "culdi_replay_tb: cannot write %s", out);
    k = 0;
    i_p = current(0.0);
    // Sample after the model's step at the same time: the model reads i_p at n STEP and updates v_pin.
    for (n = 0; n * STEP <= tend + STEP / 4.0; n++) begin
      #(STEP / 2.0);
      $fwrite(fd, "%.10e %.10e %.10e %.10e\n", n * STEP * 1e-9, v_pin, n * STEP * 1e-9, i_p);
      i_p = current((n + 1) * STEP);
      #(STEP / 2.0);
    end
    $fclose(fd);
    $finish;
  end
endmodule
