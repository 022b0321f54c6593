// cml_aoi22_x1: aoi22, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_aoi22_x1 (A1_P, A1_N, A2_P, A2_N, B1_P, B1_N, B2_P, B2_N, Z_P, Z_N);
  input A1_P, A1_N, A2_P, A2_N, B1_P, B1_N, B2_P, B2_N;
  output Z_P, Z_N;
  wire A1 = (A1_P ^ A1_N) ? A1_P : 1'bx;
  wire A2 = (A2_P ^ A2_N) ? A2_P : 1'bx;
  wire B1 = (B1_P ^ B1_N) ? B1_P : 1'bx;
  wire B2 = (B2_P ^ B2_N) ? B2_P : 1'bx;
  assign Z_P = ~((A1 & A2) | (B1 & B2));
  assign Z_N = ~Z_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (A1_P => Z_P) = (21.71, 22.89);
    (A1_N => Z_P) = (21.71, 22.89);
    (A1_P => Z_N) = (22.89, 21.71);
    (A1_N => Z_N) = (22.89, 21.71);
    (A2_P => Z_P) = (28.45, 30.19);
    (A2_N => Z_P) = (28.45, 30.19);
    (A2_P => Z_N) = (30.19, 28.45);
    (A2_N => Z_N) = (30.19, 28.45);
    (B1_P => Z_P) = (16.17, 17.24);
    (B1_N => Z_P) = (16.17, 17.24);
    (B1_P => Z_N) = (17.24, 16.17);
    (B1_N => Z_N) = (17.24, 16.17);
    (B2_P => Z_P) = (6.26, 6.28);
    (B2_N => Z_P) = (6.26, 6.28);
    (B2_P => Z_N) = (6.28, 6.26);
    (B2_N => Z_N) = (6.28, 6.26);
  endspecify
endmodule
