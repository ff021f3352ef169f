// ==============================================================================
// clock_gate.sv
// Latch-based clock gate, or the flow's gate cell
// ==============================================================================

`timescale 1ns/1ps

module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  // the flow maps this to the kit's integrated clock gate
  OPENROAD_CLKGATE gate (
    .CK  (clk),
    .E   (enable),
    .GCK (gated_clk)
  );
`else
  // enable passes while clk is low, so the gated clock has no glitch
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
