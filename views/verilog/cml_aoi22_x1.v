// cml_aoi22_x1: aoi22, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_aoi22_x1 (A1_P, A1_N, A2_P, A2_N, B1_P, B1_N, B2_P, B2_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VB, VCC, VEE
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE;
`endif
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
    (A1_P => Z_P) = (21.02, 21.68);
    (A1_N => Z_P) = (21.02, 21.68);
    (A1_P => Z_N) = (21.68, 21.02);
    (A1_N => Z_N) = (21.68, 21.02);
    (A2_P => Z_P) = (25.77, 27.01);
    (A2_N => Z_P) = (25.77, 27.01);
    (A2_P => Z_N) = (27.01, 25.77);
    (A2_N => Z_N) = (27.01, 25.77);
    (B1_P => Z_P) = (12.27, 13.24);
    (B1_N => Z_P) = (12.27, 13.24);
    (B1_P => Z_N) = (13.24, 12.27);
    (B1_N => Z_N) = (13.24, 12.27);
    (B2_P => Z_P) = (5.86, 5.91);
    (B2_N => Z_P) = (5.86, 5.91);
    (B2_P => Z_N) = (5.91, 5.86);
    (B2_N => Z_N) = (5.91, 5.86);
  endspecify
endmodule
