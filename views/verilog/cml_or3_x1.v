// cml_or3_x1: or3, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_or3_x1 (A_P, A_N, B_P, B_N, C_P, C_N, Z_P, Z_N);
  input A_P, A_N, B_P, B_N, C_P, C_N;
  output Z_P, Z_N;
  wire A = (A_P ^ A_N) ? A_P : 1'bx;
  wire B = (B_P ^ B_N) ? B_P : 1'bx;
  wire C = (C_P ^ C_N) ? C_P : 1'bx;
  assign Z_P = A | B | C;
  assign Z_N = ~Z_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (A_P => Z_P) = (4.80, 4.25);
    (A_N => Z_P) = (4.80, 4.25);
    (A_P => Z_N) = (4.25, 4.80);
    (A_N => Z_N) = (4.25, 4.80);
    (B_P => Z_P) = (12.38, 11.37);
    (B_N => Z_P) = (12.38, 11.37);
    (B_P => Z_N) = (11.37, 12.38);
    (B_N => Z_N) = (11.37, 12.38);
    (C_P => Z_P) = (14.73, 14.53);
    (C_N => Z_P) = (14.73, 14.53);
    (C_P => Z_N) = (14.53, 14.73);
    (C_N => Z_N) = (14.53, 14.73);
  endspecify
endmodule
