// Heacal clock gate, kit cell
`timescale 1ns/1ps

// The flow reads this in place of the RTL gate, so that the enable's setup and hold against clk are
// timed by the kit's own latch cell.
module heacal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk), .GATE(enable), .GCLK(gated));

endmodule
