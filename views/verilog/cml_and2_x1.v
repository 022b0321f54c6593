// cml_and2_x1: and2, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_and2_x1 (A_P, A_N, B_P, B_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VB, VCC, VEE
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE;
`endif
  input A_P, A_N, B_P, B_N;
  output Z_P, Z_N;
  wire A = (A_P ^ A_N) ? A_P : 1'bx;
  wire B = (B_P ^ B_N) ? B_P : 1'bx;
  assign Z_P = A & B;
  assign Z_N = ~Z_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (A_P => Z_P) = (4.46, 4.51);
    (A_N => Z_P) = (4.46, 4.51);
    (A_P => Z_N) = (4.51, 4.46);
    (A_N => Z_N) = (4.51, 4.46);
    (B_P => Z_P) = (9.37, 8.72);
    (B_N => Z_P) = (9.37, 8.72);
    (B_P => Z_N) = (8.72, 9.37);
    (B_N => Z_N) = (8.72, 9.37);
  endspecify
endmodule

// cml_nand2_x1: cml_and2_x1 with Z_P and _N exchanged (no cell of its own).
module cml_nand2_x1 (A_P, A_N, B_P, B_N, Z_P, Z_N);
  input A_P, A_N, B_P, B_N;
  output Z_P, Z_N;
  cml_and2_x1 u (.A_P(A_P), .A_N(A_N), .B_P(B_P), .B_N(B_N), .Z_P(Z_N), .Z_N(Z_P));
endmodule
