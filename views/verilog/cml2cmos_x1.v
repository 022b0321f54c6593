// cml2cmos_x1: cml2cmos, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml2cmos_x1 (A_P, A_N, Z
`ifdef USE_POWER_PINS
  , VB, VCC, VEE, VDD
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE, VDD;
`endif
  input A_P, A_N;
  output Z;
  wire A = (A_P ^ A_N) ? A_P : 1'bx;
  assign Z = A;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 40 fF (idring table)
  specify
    (A_P => Z) = (767.59, 595.32);
    (A_N => Z) = (767.59, 595.32);
  endspecify
endmodule
