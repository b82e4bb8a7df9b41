// culdi_model: real-number model of the CULDI di/dt sensor at one corner.
//
// The chain, as in the transistor sensor (every stage keeps phase; v are differential voltages):
//
//   emf    = M di/dt                                      (di/dt from the primary current's samples)
//   v_in   = H_in(s) emf,   H_in(s) = RD / (RD + R2 + s (L2 + R2 RD CD) + s^2 L2 RD CD)
//            the secondary (L2, R2) into RD across the amplifier's input, CD the capacitance there
//            (the spiral's ends in series, the leads, the amplifier's input)
//   v_a1   = P_a1(s)  lim_a1 (A1 v_in)                    amplifier
//   v_b    = P_ga(s)  lim_ga (GA HP_ga(s) v_a1)           range stage A, behind its coupling capacitors
//   v_a2   = P_gb(s)  lim_gb (GB HP_gb(s) v_b)            range stage B, the same cell
//   v_pin  = HP_dcb(s) P_a3(s) lim_a3 (A3 HP_a3(s) v_a2/2)
//            driver, pad, bond wire and 50 ohm: A3 is V(pin) / (v_a2/2); HP_dcb the DC block
//   Each stage's gain, zero and poles are its own ratio in the whole sensor (driven by the stage before it and
//   loaded by the one after), so that their product is the sensor's transfer.
//
//   P(s)      = (1 + c s) / (1 + a s + b s^2)   a stage's zero and poles (c < 0: a zero in the right
//                                                half-plane; b = 0: one pole)
//   HP(s)     = s tau / (1 + s tau)          tau = 1 / (2 pi f_hp)
//   lim(x)    = VP tanh(x / VP) for x >= 0, VN tanh(x / VN) for x < 0   (the stage's output swing)
//
// range (0 wide, 1 fine) selects each stage's gain, poles and limits (the parameters *_wide, *_fine).
// Discrete form at a fixed step T = STEP_NS: di/dt = (i_p[n] - i_p[n-1]) / T, the mean over the last step, which
// is the di/dt of half a step before n T; H_in takes a zero (1 + s T/2) for that half step, the first terms of
// exp(s T/2) (within 0.2 % in magnitude to 2 GHz at 10 ps). Every P and H_in a bilinear biquad prewarped at its
// poles' own -3 dB frequency, every HP a bilinear first order. Biquads keep their state when range switches their
// coefficients.
//
// Parameters: a text file, one "name value" a line, "#" starts a comment; the +culdi_params=PATH plusarg
// names it (default build/model/culdi_model.params). scripts/model_bench.tcl writes it from the block runs
// of one corner. A missing file, a missing or unreadable parameter is fatal. Units: M, L2 in nH, R2, RD in
// ohm, CD in pF, a and c in ps, b in ps^2, VP, VN in V, f_hp in Hz. Names:
//   m_nh l2_nh r2_ohm rd_ohm cd_pf
//   S_g_R S_a_ps_R S_b_ps2_R S_c_ps_R S_vp_R S_vn_R     for S in a1 ga gb a3, R in wide fine
//   ga_fhp_hz gb_fhp_hz a3_fhp_hz dcb_fhp_hz
`timescale 1ns / 1fs

module culdi_model #(
  parameter real STEP_NS = 0.01
) (
  input  real  i_p,     // primary current through L1, A
  input  logic range,   // 0 wide, 1 fine
  output real  v_pin    // pin voltage (50 ohm load), V, its quiescent level 0
);

  localparam real PI = 3.14159265358979323846;
  localparam real T  = STEP_NS * 1e-9;
  localparam int  IN = 0, A1 = 1, GA = 2, GB = 3, A3 = 4;   // biquad stages
  localparam int  HGA = 0, HGB = 1, HA3 = 2, HDCB = 3;      // high-passes

  // The parameter file, as read.
  string names[$];
  real   values[$];
  string path;

  // Per stage and range: gain, limits, biquad coefficients; per stage: the biquad's state.
  real g  [0:4][0:1];
  real vp [0:4][0:1];
  real vn [0:4][0:1];
  real c_b0[0:4][0:1], c_b1[0:4][0:1], c_b2[0:4][0:1], c_a1[0:4][0:1], c_a2[0:4][0:1];
  real s1 [0:4], s2[0:4];
  // High-passes: coefficients and state.
  real h_k[0:3], h_x[0:3], h_y[0:3];

  real m_h;          // M, H
  real i_last;
  real emf, v_in, v_a1, v_b, v_a2;
  logic warned;

  function automatic real param(input string key);
    for (int i = 0; i < names.size(); i++) if (names[i] == key) return values[i];
    $fatal(1, "culdi_model: parameter %s is missing from %s", key, path);
    return 0.0;
  endfunction

  task automatic read_params();
    int fd, n, lineno;
    string line, key, rest;
    real v;
    if (!$value$plusargs("culdi_params=%s", path)) path = "build/model/culdi_model.params";
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "culdi_model: cannot open the parameter file %s", path);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      lineno++;
      if (n <= 0) continue;
      key = "";
      n = $sscanf(line, "%s", key);
      if (n < 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %g %s", key, v, rest);
      if (n < 2 || (n == 3 && rest.substr(0, 0) != "#"))
        $fatal(1, "culdi_model: %s line %0d is not \"name value\": %s", path, lineno, line);
      if (v != v) $fatal(1, "culdi_model: %s line %0d: %s is not a number", path, lineno, key);
      names.push_back(key);
      values.push_back(v);
    end
    $fclose(fd);
  endtask

  // -3 dB angular frequency of 1 / (1 + a s + b s^2): b^2 w^4 + (a^2 - 2b) w^2 - 1 = 0.
  function automatic real w3db(input real a, input real b);
    real p;
    if (b == 0.0) return 1.0 / a;
    p = a * a - 2.0 * b;
    return $sqrt((-p + $sqrt(p * p + 4.0 * b * b)) / (2.0 * b * b));
  endfunction

  // Bilinear biquad of g (1 + c s) / (1 + a s + b s^2) (a, c in s, b in s^2), prewarped at the poles' -3 dB
  // frequency (a second pole far above it, as a fit may give, maps into the band without harm).
  task automatic set_biquad(input int st, input int r, input real gain, input real a, input real b, input real c);
    real w, K, n0;
    if (a <= 0.0 || b < 0.0) $fatal(1, "culdi_model: stage %0d has poles a = %g, b = %g", st, a, b);
    w  = w3db(a, b);
    if (w * T / 2.0 >= 0.45 * PI) $fatal(1, "culdi_model: stage %0d's band is too wide for a step of %g ns", st, STEP_NS);
    K  = w / $tan(w * T / 2.0);
    n0 = 1.0 + a * K + b * K * K;
    c_b0[st][r] = gain * (1.0 + c * K) / n0;
    c_b1[st][r] = 2.0 * gain / n0;
    c_b2[st][r] = gain * (1.0 - c * K) / n0;
    c_a1[st][r] = (2.0 - 2.0 * b * K * K) / n0;
    c_a2[st][r] = (1.0 - a * K + b * K * K) / n0;
  endtask

  function automatic real biquad(input int st, input int r, input real x);
    real y;
    y      = c_b0[st][r] * x + s1[st];
    s1[st] = c_b1[st][r] * x - c_a1[st][r] * y + s2[st];
    s2[st] = c_b2[st][r] * x - c_a2[st][r] * y;
    return y;
  endfunction

  // First-order high-pass s tau / (1 + s tau), bilinear: y = k (y' + x - x').
  function automatic real highpass(input int h, input real x);
    real y;
    y      = h_k[h] * (h_y[h] + x - h_x[h]);
    h_x[h] = x;
    h_y[h] = y;
    return y;
  endfunction

  function automatic real lim(input int st, input int r, input real x);
    if (x >= 0.0) return vp[st][r] * $tanh(x / vp[st][r]);
    return vn[st][r] * $tanh(x / vn[st][r]);
  endfunction

  initial begin : setup
    real l2, r2, rd, cd, tau;
    string rn;
    read_params();
    m_h = param("m_nh") * 1e-9;
    l2  = param("l2_nh") * 1e-9;
    r2  = param("r2_ohm");
    rd  = param("rd_ohm");
    cd  = param("cd_pf") * 1e-12;
    if (m_h <= 0.0 || l2 <= 0.0 || r2 < 0.0 || rd <= 0.0 || cd < 0.0) $fatal(1, "culdi_model: coil or input out of range");
    for (int r = 0; r < 2; r++) begin
      // Secondary into RD || CD.
      set_biquad(IN, r, rd / (rd + r2), (l2 + r2 * rd * cd) / (rd + r2), l2 * rd * cd / (rd + r2), T / 2.0);
      g[IN][r] = 1.0;  vp[IN][r] = 1.0;  vn[IN][r] = 1.0;
      rn = r ? "fine" : "wide";
      foreach (g[st]) if (st != IN) begin
        string s;
        s = (st == A1) ? "a1" : (st == GA) ? "ga" : (st == GB) ? "gb" : "a3";
        g[st][r]  = param({s, "_g_", rn});
        vp[st][r] = param({s, "_vp_", rn});
        vn[st][r] = param({s, "_vn_", rn});
        if (vp[st][r] <= 0.0 || vn[st][r] <= 0.0) $fatal(1, "culdi_model: %s limits must be positive", s);
        set_biquad(st, r, 1.0, param({s, "_a_ps_", rn}) * 1e-12, param({s, "_b_ps2_", rn}) * 1e-24,
                   param({s, "_c_ps_", rn}) * 1e-12);
      end
    end
    foreach (h_k[h]) begin
      string s;
      s = (h == HGA) ? "ga" : (h == HGB) ? "gb" : (h == HA3) ? "a3" : "dcb";
      tau = 1.0 / (2.0 * PI * param({s, "_fhp_hz"}));
      if (!(tau > 0.0)) $fatal(1, "culdi_model: %s_fhp_hz must be positive", s);
      h_k[h] = 2.0 * tau / (2.0 * tau + T);
      h_x[h] = 0.0;
      h_y[h] = 0.0;
    end
    foreach (s1[st]) begin s1[st] = 0.0; s2[st] = 0.0; end
    i_last = i_p;
    warned = 1'b0;
    v_pin  = 0.0;
  end

  initial begin : run
    int r;
    real ip;
    #0;
    forever begin
      #(STEP_NS);
      if (range === 1'b1) r = 1;
      else begin
        r = 0;
        if (range !== 1'b0 && !warned) begin
          $warning("culdi_model: range is %b at %t; the wide range is used while it is unknown", range, $realtime);
          warned = 1'b1;
        end
      end
      ip     = (i_p == i_p) ? i_p : i_last;   // a NaN input holds the last sample
      emf    = m_h * (ip - i_last) / T;
      i_last = ip;
      v_in   = biquad(IN, r, emf);
      v_a1   = biquad(A1, r, lim(A1, r, g[A1][r] * v_in));
      v_b    = biquad(GA, r, lim(GA, r, g[GA][r] * highpass(HGA, v_a1)));
      v_a2   = biquad(GB, r, lim(GB, r, g[GB][r] * highpass(HGB, v_b)));
      v_pin  = highpass(HDCB, biquad(A3, r, lim(A3, r, g[A3][r] * highpass(HA3, v_a2 / 2.0))));
    end
  end

endmodule
