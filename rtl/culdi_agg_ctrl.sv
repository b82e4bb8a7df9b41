// culdi_agg_ctrl: pattern generator of the CULDI aggressor.
//
// d[k] drives buffer chain k (2^k units) through its enable gate; trig marks the
// record for the bench (a square wave of period 32 clocks).
//   mode = 0 (repeat): every d[k] toggles every clock cycle.
//   mode = 1 (random): d[k] toggles in a cycle where LFSR bit k is set.
// LFSR: 7-bit Fibonacci, polynomial x^7 + x^6 + 1 (maximal, period 127), XNOR
// feedback. Reset state all zeros; the XNOR lock-up state is all ones, which the
// register can only reach from itself, so reset never parks it.
// rst_n is asynchronous, active low. Every output is a flop output, zero after reset.
module culdi_agg_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       mode,
  output logic [5:0] d,
  output logic       trig
);

  logic [6:0] lfsr;
  logic [4:0] div;
  logic       fb;

  assign fb = ~(lfsr[6] ^ lfsr[5]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr <= '0;
      d    <= '0;
      div  <= '0;
    end else begin
      lfsr <= {lfsr[5:0], fb};
      d    <= d ^ (mode ? lfsr[5:0] : 6'h3f);
      div  <= div + 5'd1;
    end
  end

  // div[4] is a flop output: high for 16 clocks, low for 16 clocks.
  assign trig = div[4];

endmodule
