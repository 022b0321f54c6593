// cml_nor6_x1: nor6, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_nor6_x1 (A_P, A_N, B_P, B_N, C_P, C_N, D_P, D_N, E_P, E_N, F_P, F_N, Z_P, Z_N);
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
    (A_P => Z_P) = (18.15, 19.69);
    (A_N => Z_P) = (18.15, 19.69);
    (A_P => Z_N) = (19.69, 18.15);
    (A_N => Z_N) = (19.69, 18.15);
    (B_P => Z_P) = (25.88, 28.17);
    (B_N => Z_P) = (25.88, 28.17);
    (B_P => Z_N) = (28.17, 25.88);
    (B_N => Z_N) = (28.17, 25.88);
    (C_P => Z_P) = (29.38, 31.39);
    (C_N => Z_P) = (29.38, 31.39);
    (C_P => Z_N) = (31.39, 29.38);
    (C_N => Z_N) = (31.39, 29.38);
    (D_P => Z_P) = (15.26, 15.70);
    (D_N => Z_P) = (15.26, 15.70);
    (D_P => Z_N) = (15.70, 15.26);
    (D_N => Z_N) = (15.70, 15.26);
    (E_P => Z_P) = (22.95, 23.66);
    (E_N => Z_P) = (22.95, 23.66);
    (E_P => Z_N) = (23.66, 22.95);
    (E_N => Z_N) = (23.66, 22.95);
    (F_P => Z_P) = (26.51, 26.48);
    (F_N => Z_P) = (26.51, 26.48);
    (F_P => Z_N) = (26.48, 26.51);
    (F_N => Z_N) = (26.48, 26.51);
  endspecify
endmodule
