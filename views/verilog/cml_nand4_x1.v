// cml_nand4_x1: nand4, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_nand4_x1 (A_P, A_N, B_P, B_N, C_P, C_N, D_P, D_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VB, VCC, VEE
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE;
`endif
  input A_P, A_N, B_P, B_N, C_P, C_N, D_P, D_N;
  output Z_P, Z_N;
  wire A = (A_P ^ A_N) ? A_P : 1'bx;
  wire B = (B_P ^ B_N) ? B_P : 1'bx;
  wire C = (C_P ^ C_N) ? C_P : 1'bx;
  wire D = (D_P ^ D_N) ? D_P : 1'bx;
  assign Z_P = ~(A & B & C & D);
  assign Z_N = ~Z_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (A_P => Z_P) = (10.01, 9.93);
    (A_N => Z_P) = (10.01, 9.93);
    (A_P => Z_N) = (9.93, 10.01);
    (A_N => Z_N) = (9.93, 10.01);
    (B_P => Z_P) = (16.70, 16.86);
    (B_N => Z_P) = (16.70, 16.86);
    (B_P => Z_N) = (16.86, 16.70);
    (B_N => Z_N) = (16.86, 16.70);
    (C_P => Z_P) = (20.03, 20.66);
    (C_N => Z_P) = (20.03, 20.66);
    (C_P => Z_N) = (20.66, 20.03);
    (C_N => Z_N) = (20.66, 20.03);
    (D_P => Z_P) = (10.01, 10.65);
    (D_N => Z_P) = (10.01, 10.65);
    (D_P => Z_N) = (10.65, 10.01);
    (D_N => Z_N) = (10.65, 10.01);
  endspecify
endmodule
