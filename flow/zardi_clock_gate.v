// The kit's integrated clock gate in place of the behavioural one, for synthesis.

module zardi_clock_gate (
  input  clk,
  input  enable,
  output gated
);

  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));

endmodule
