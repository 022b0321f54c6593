// cml_tie_x1: tie, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_tie_x1 (Z_P, Z_N
`ifdef USE_POWER_PINS
  , VB, VCC, VEE
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE;
`endif
  output Z_P, Z_N;
  assign Z_P = 1'b1;
  assign Z_N = ~Z_P;
  // a constant has no path: no input reaches Z_P or Z_N, so the specify block holds no delay
  specify
  endspecify
endmodule
