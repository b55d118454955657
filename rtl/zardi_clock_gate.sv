// Latch-based clock gate, the behaviour of the kit's sg13g2_lgcp_1.
`timescale 1ns/10ps

module zardi_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  // The enable is taken while clk is low, so every gated pulse is a whole clock pulse.
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;

endmodule
