// model_const_tb: the real-number model under a constant di/dt (tests/model.test).
// Holds the primary current flat for 2 ns, then rising at +rate mA/ns for 4 ns on range +range, and prints
// "v_pin <mV>" at the end (the poles have settled; the high-passes' corners lie near 10 kHz).
`timescale 1ns / 1fs
module model_const_tb;
  real i_p, v_pin, rate;
  logic range;
  int rg;
  culdi_model #(.STEP_NS(0.01)) dut (.i_p(i_p), .range(range), .v_pin(v_pin));
  initial begin
    if (!$value$plusargs("range=%d", rg) || !$value$plusargs("rate=%g", rate)) $fatal(1, "need +range and +rate");
    range = rg[0];
    i_p = 0.0;
    #2.005;
    repeat (400) begin i_p = i_p + rate * 1e6 * 0.01e-9; #0.01; end
    $display("v_pin %.9g", v_pin * 1e3);
    $finish;
  end
endmodule
