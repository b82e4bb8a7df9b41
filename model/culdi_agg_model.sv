// culdi_agg_model: real-number model of the CULDI bench aggressor's primary current.
//
// Chain k (weight 2^k least units) switches on each toggle of its gated input g[k] = d[s(k)] & en[k], its pattern
// bit as the bench wires it (spice/culdi_agg.spice): s = 1, 5, 3, 7, 0, 2, 4, 6 for k = 0..7, the heavy chains on
// the even stages of the shift register, which are never neighbours and so can rise on the same clock. A rising
// toggle charges the chain's load from the aggressor rail: a charge Q_RISE per least unit, drawn through
// the primary T_RISE after the clock edge. A falling toggle discharges the load into the aggressor's own
// ground, so the primary sees only the tapers' and drivers' crossing current: Q_FALL per least unit,
// T_FALL after the edge. Each charge is shaped by the chain's current edge (one pole, TAU_RISE or
// TAU_FALL) and by the rail between the primary and the aggressor (package, primary, 5 pF decoupling
// with 8 ohm: a resonance at F_RAIL with damping ZETA_RAIL, unity DC gain so that the charge is kept):
//
//     i_p(t) = sum over toggles j of  w_j Q_j  h_j(t - t_j - T_j),
//     H_j(s) = 1 / ((1 + s TAU_j) (1 + 2 ZETA_RAIL s / W_RAIL + s^2 / W_RAIL^2)),  W_RAIL = 2 pi F_RAIL.
//
// The current drawn between toggles (leakage, the clock's own load) is left out: i_p has no DC part.
//
// Constants fitted once, by least squares on the primary current of the transistor aggressor (the
// system_wide bench's repeat-mode record at tt, en = 53, 4 to 19 ns, from the sign-off run of the
// extracted core of 2026-12-23, build/signoff/culdi): rms error 1.3 mA against 13.0 mA rms of that
// record. Checked on the same run's random-mode record, with chain k then on d[k] (en = 53, 40 to 290 ns,
// di/dt through one pole at 1.6 GHz): rms 34.0 mA/ns (transistors 37.5), peak 247 mA/ns (transistors
// 285); the repeat record's band-limited peak 364 mA/ns (transistors 375). In repeat mode every stage
// toggles on every clock, so the order of the chains on the pattern's bits does not move the fit. The
// clock's own edges (about 1.5 mA peaks on the transistors) are not modelled.
//
// Discrete form: a step of STEP_NS; each toggle puts its charge into the first step after its time (an
// impulse of area w Q), the one pole is impulse-invariant, the resonance a bilinear biquad prewarped
// at F_RAIL.
`timescale 1ns / 1fs

module culdi_agg_model #(
  parameter real STEP_NS = 0.01
) (
  input  logic       clk,
  input  logic [7:0] d,
  input  logic [7:0] en,
  output real        i_p     // primary current of the aggressor's toggles, A
);

  localparam real Q_RISE    = 287.1e-15;  // C per least unit, rising toggle
  localparam real Q_FALL    = 14.81e-15;  // C per least unit, falling toggle
  localparam real T_RISE    = 0.586;      // ns from the clock edge
  localparam real T_FALL    = 0.500;      // ns from the clock edge
  localparam real TAU_RISE  = 127.6e-12;  // s
  localparam real TAU_FALL  = 0.7e-12;    // s
  localparam real F_RAIL    = 1.708e9;    // Hz
  localparam real ZETA_RAIL = 0.233;
  localparam real PI        = 3.14159265358979323846;
  localparam real T         = STEP_NS * 1e-9;

  logic [7:0] g;
  logic [7:0] g_rise, g_fall;     // g delayed by T_RISE and T_FALL (transport delay)
  logic [7:0] g_rise_q, g_fall_q; // the same one step earlier
  real q_rise, q_fall;            // charge of the toggles seen in this step, C
  real x_rise, x_fall;            // after the current edge's pole
  real b0, b1, b2, a1, a2, z1, z2;
  real e_rise, e_fall;

  assign g = {d[6], d[4], d[2], d[0], d[7], d[3], d[5], d[1]} & en;

  // Transport delays: every toggle of g reaches the rail after its own delay.
  always @(g) begin
    g_rise <= #(T_RISE) g;
    g_fall <= #(T_FALL) g;
  end

  function automatic real weight(input logic [7:0] bits);
    real w;
    w = 0.0;
    for (int k = 0; k < 8; k++) if (bits[k]) w += 2.0 ** k;
    return w;
  endfunction

  initial begin : setup
    real w, K, a, b, n0;
    w  = 2.0 * PI * F_RAIL;
    K  = w / $tan(w * T / 2.0);
    a  = 2.0 * ZETA_RAIL / w;
    b  = 1.0 / (w * w);
    n0 = 1.0 + a * K + b * K * K;
    b0 = 1.0 / n0;  b1 = 2.0 / n0;  b2 = 1.0 / n0;
    a1 = (2.0 - 2.0 * b * K * K) / n0;
    a2 = (1.0 - a * K + b * K * K) / n0;
    e_rise = $exp(-T / TAU_RISE);
    e_fall = $exp(-T / TAU_FALL);
    z1 = 0.0;  z2 = 0.0;  x_rise = 0.0;  x_fall = 0.0;
    i_p = 0.0;
    g_rise = '0;  g_fall = '0;  g_rise_q = '0;  g_fall_q = '0;
  end

  initial begin : run
    real u, y;
    forever begin
      #(STEP_NS);
      // The toggles of this step; an unknown input counts as no toggle.
      q_rise = Q_RISE * weight(g_rise & ~g_rise_q) / T;
      q_fall = Q_FALL * weight(~g_fall & g_fall_q) / T;
      if (!$isunknown(g_rise)) g_rise_q = g_rise;
      if (!$isunknown(g_fall)) g_fall_q = g_fall;
      x_rise = e_rise * x_rise + (1.0 - e_rise) * q_rise;
      x_fall = e_fall * x_fall + (1.0 - e_fall) * q_fall;
      u  = x_rise + x_fall;
      y  = b0 * u + z1;
      z1 = b1 * u - a1 * y + z2;
      z2 = b2 * u - a2 * y;
      i_p = y;
    end
  end

endmodule
