// cml_aoi21_x1: aoi21, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_aoi21_x1 (A1_P, A1_N, A2_P, A2_N, B1_P, B1_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VB, VCC, VEE
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE;
`endif
  input A1_P, A1_N, A2_P, A2_N, B1_P, B1_N;
  output Z_P, Z_N;
  wire A1 = (A1_P ^ A1_N) ? A1_P : 1'bx;
  wire A2 = (A2_P ^ A2_N) ? A2_P : 1'bx;
  wire B1 = (B1_P ^ B1_N) ? B1_P : 1'bx;
  assign Z_P = ~((A1 & A2) | B1);
  assign Z_N = ~Z_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (A1_P => Z_P) = (10.63, 11.52);
    (A1_N => Z_P) = (10.63, 11.52);
    (A1_P => Z_N) = (11.52, 10.63);
    (A1_N => Z_N) = (11.52, 10.63);
    (A2_P => Z_P) = (5.69, 5.67);
    (A2_N => Z_P) = (5.69, 5.67);
    (A2_P => Z_N) = (5.67, 5.69);
    (A2_N => Z_N) = (5.67, 5.69);
    (B1_P => Z_P) = (14.77, 15.47);
    (B1_N => Z_P) = (14.77, 15.47);
    (B1_P => Z_N) = (15.47, 14.77);
    (B1_N => Z_N) = (15.47, 14.77);
  endspecify
endmodule
