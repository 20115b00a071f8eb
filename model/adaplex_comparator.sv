// =============================================================================
// adaplex_comparator.sv : latched comparator with offset and hysteresis
// =============================================================================
`timescale 1ns / 1ps

module adaplex_comparator (
  input  logic clk,
  input  real  vin,
  input  real  offset,
  input  real  hysteresis,
  output logic q
);

  initial q = 1'b0;

  // The last decision moves the threshold by half the hysteresis toward
  // keeping it. An exact tie decides 0.
  always @(posedge clk)
    q <= (vin - offset + (q ? 0.5 : -0.5) * hysteresis) > 0.0;

endmodule
