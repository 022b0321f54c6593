// cml_nor6_x1: nor6, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_nor6_x1 (A_P, A_N, B_P, B_N, C_P, C_N, D_P, D_N, E_P, E_N, F_P, F_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VB, VCC, VEE
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE;
`endif
  input A_P, A_N, B_P, B_N, C_P, C_N, D_P, D_N, E_P, E_N, F_P, F_N;
  output Z_P, Z_N;
  wire A = (A_P ^ A_N) ? A_P : 1'bx;
  wire B = (B_P ^ B_N) ? B_P : 1'bx;
  wire C = (C_P ^ C_N) ? C_P : 1'bx;
  wire D = (D_P ^ D_N) ? D_P : 1'bx;
  wire E = (E_P ^ E_N) ? E_P : 1'bx;
  wire F = (F_P ^ F_N) ? F_P : 1'bx;
  assign Z_P = ~(A | B | C | D | E | F);
  assign Z_N = ~Z_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (A_P => Z_P) = (9.54, 10.45);
    (A_N => Z_P) = (9.54, 10.45);
    (A_P => Z_N) = (10.45, 9.54);
    (A_N => Z_N) = (10.45, 9.54);
    (B_P => Z_P) = (16.77, 17.55);
    (B_N => Z_P) = (16.77, 17.55);
    (B_P => Z_N) = (17.55, 16.77);
    (B_N => Z_N) = (17.55, 16.77);
    (C_P => Z_P) = (20.87, 21.56);
    (C_N => Z_P) = (20.87, 21.56);
    (C_P => Z_N) = (21.56, 20.87);
    (C_N => Z_N) = (21.56, 20.87);
    (D_P => Z_P) = (14.99, 16.05);
    (D_N => Z_P) = (14.99, 16.05);
    (D_P => Z_N) = (16.05, 14.99);
    (D_N => Z_N) = (16.05, 14.99);
    (E_P => Z_P) = (22.57, 23.39);
    (E_N => Z_P) = (22.57, 23.39);
    (E_P => Z_N) = (23.39, 22.57);
    (E_N => Z_N) = (23.39, 22.57);
    (F_P => Z_P) = (28.57, 29.76);
    (F_N => Z_P) = (28.57, 29.76);
    (F_P => Z_N) = (29.76, 28.57);
    (F_N => Z_N) = (29.76, 28.57);
  endspecify
endmodule
