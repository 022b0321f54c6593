// cml_or3_x1: or3, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_or3_x1 (A_P, A_N, B_P, B_N, C_P, C_N, Z_P, Z_N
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
  assign Z_P = A | B | C;
  assign Z_N = ~Z_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (A_P => Z_P) = (4.89, 4.34);
    (A_N => Z_P) = (4.89, 4.34);
    (A_P => Z_N) = (4.34, 4.89);
    (A_N => Z_N) = (4.34, 4.89);
    (B_P => Z_P) = (10.71, 9.80);
    (B_N => Z_P) = (10.71, 9.80);
    (B_P => Z_N) = (9.80, 10.71);
    (B_N => Z_N) = (9.80, 10.71);
    (C_P => Z_P) = (15.38, 14.15);
    (C_N => Z_P) = (15.38, 14.15);
    (C_P => Z_N) = (14.15, 15.38);
    (C_N => Z_N) = (14.15, 15.38);
  endspecify
endmodule
