// culdi_agg_ctrl: pattern generator of the CULDI aggressor.
//
// Each bit of d drives one chain of the bench's aggressor through its enable gate (which bit
// drives which chain is the aggressor's wiring, spice/culdi_agg.spice); trig marks the record
// for the bench (a square wave of period 32 clocks).
//   mode = 0 (repeat): every d[k] toggles every clock cycle.
//   mode = 1 (random): d[7:0] is a shift register whose first seven stages d[6:0] are a
//   7-bit Fibonacci LFSR, polynomial x^7 + x^6 + 1 (maximal, period 127), XNOR feedback into
//   d[0]; d[7] is d[6] one clock later. d[k] toggles in a cycle where d[k] differs from
//   d[k-1] (d[0]: from the feedback bit); the XOR of two neighbouring stages of the LFSR is
//   an m-sequence of the same polynomial, so every stage toggles on that sequence (64 of
//   each 127 clocks), d[k] one clock after d[k-1]; d[k] and d[k+1] never rise on one clock.
// Reset state all zeros; the XNOR lock-up state is d[6:0] all ones. From reset the LFSR
// never reaches it, but repeat mode from reset alternates all zeros and all ones, so the
// feedback is forced to 0 in that state: a change to random mode there leaves it on the
// next clock for 1111110, a state of the 127-cycle, instead of locking up.
// rst_n is asynchronous, active low. Every output is a flop output, zero after reset.
module culdi_agg_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       mode,
  output logic [7:0] d,
  output logic       trig
);

  logic [4:0] div;
  logic       fb;

  assign fb = ~(d[6] ^ d[5]) & ~(&d[6:0]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d   <= '0;
      div <= '0;
    end else begin
      d   <= mode ? {d[6:0], fb} : ~d;
      div <= div + 5'd1;
    end
  end

  // div[4] is a flop output: high for 16 clocks, low for 16 clocks.
  assign trig = div[4];

endmodule
