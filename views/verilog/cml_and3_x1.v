// cml_and3_x1: and3, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_and3_x1 (A_P, A_N, B_P, B_N, C_P, C_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VB, VCC, VEE
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE;
`endif
  input A_P, A_N, B_P, B_N, C_P, C_N;
  output Z_P, Z_N;
  wire A = (A_P ^ A_N) ? A_P : 1'bx;
  wire B = (B_P ^ B_N) ? B_P : 1'bx;
  wire C = (C_P ^ C_N) ? C_P : 1'bx;
  assign Z_P = A & B & C;
  assign Z_N = ~Z_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (A_P => Z_P) = (4.63, 4.65);
    (A_N => Z_P) = (4.63, 4.65);
    (A_P => Z_N) = (4.65, 4.63);
    (A_N => Z_N) = (4.65, 4.63);
    (B_P => Z_P) = (10.06, 10.32);
    (B_N => Z_P) = (10.06, 10.32);
    (B_P => Z_N) = (10.32, 10.06);
    (B_N => Z_N) = (10.32, 10.06);
    (C_P => Z_P) = (14.55, 14.19);
    (C_N => Z_P) = (14.55, 14.19);
    (C_P => Z_N) = (14.19, 14.55);
    (C_N => Z_N) = (14.19, 14.55);
  endspecify
endmodule
