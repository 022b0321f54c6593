// cml_and3_x1: and3, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_and3_x1 (A_P, A_N, B_P, B_N, C_P, C_N, Z_P, Z_N);
  input A_P, A_N, B_P, B_N, C_P, C_N;
  output Z_P, Z_N;
  wire A = (A_P ^ A_N) ? A_P : 1'bx;
  wire B = (B_P ^ B_N) ? B_P : 1'bx;
  wire C = (C_P ^ C_N) ? C_P : 1'bx;
  assign Z_P = A & B & C;
  assign Z_N = ~Z_P;
endmodule
