// cmos2cml_x1: cmos2cml, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cmos2cml_x1 (A, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VB, VCC, VEE, VDD
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE, VDD;
`endif
  input A;
  output Z_P, Z_N;
  assign Z_P = A;
  assign Z_N = ~Z_P;
  // delays (ps) from the table at typ 27 C, input transition 60 ps, load 10 fF (idring table)
  specify
    (A => Z_P) = (139.89, 126.25);
    (A => Z_N) = (126.25, 139.89);
  endspecify
endmodule
