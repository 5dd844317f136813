// Heacal clock gate
`timescale 1ns/1ps

// Latch-based gate with the function of the kit's sky130_fd_sc_hd__dlclkp, which the flow puts
// in its place. The enable passes while clk is low, so gated cannot glitch.
module heacal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;

endmodule
