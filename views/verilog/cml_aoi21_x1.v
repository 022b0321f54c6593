// cml_aoi21_x1: aoi21, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_aoi21_x1 (A1_P, A1_N, A2_P, A2_N, B1_P, B1_N, Z_P, Z_N);
  input A1_P, A1_N, A2_P, A2_N, B1_P, B1_N;
  output Z_P, Z_N;
  wire A1 = (A1_P ^ A1_N) ? A1_P : 1'bx;
  wire A2 = (A2_P ^ A2_N) ? A2_P : 1'bx;
  wire B1 = (B1_P ^ B1_N) ? B1_P : 1'bx;
  assign Z_P = ~((A1 & A2) | B1);
  assign Z_N = ~Z_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (A1_P => Z_P) = (13.03, 14.49);
    (A1_N => Z_P) = (13.03, 14.49);
    (A1_P => Z_N) = (14.49, 13.03);
    (A1_N => Z_N) = (14.49, 13.03);
    (A2_P => Z_P) = (6.24, 6.30);
    (A2_N => Z_P) = (6.24, 6.30);
    (A2_P => Z_N) = (6.30, 6.24);
    (A2_N => Z_N) = (6.30, 6.24);
    (B1_P => Z_P) = (16.41, 17.60);
    (B1_N => Z_P) = (16.41, 17.60);
    (B1_P => Z_N) = (17.60, 16.41);
    (B1_N => Z_N) = (17.60, 16.41);
  endspecify
endmodule
