// ecl_and2_x1: and2, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module ecl_and2_x1 (A_P, A_N, B_P, B_N, Z_P, Z_N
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
    (A_P => Z_P) = (8.76, 7.81);
    (A_N => Z_P) = (8.76, 7.81);
    (A_P => Z_N) = (7.81, 8.76);
    (A_N => Z_N) = (7.81, 8.76);
    (B_P => Z_P) = (13.57, 13.19);
    (B_N => Z_P) = (13.57, 13.19);
    (B_P => Z_N) = (13.19, 13.57);
    (B_N => Z_N) = (13.19, 13.57);
  endspecify
endmodule
