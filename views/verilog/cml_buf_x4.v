// cml_buf_x4: buf, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_buf_x4 (A_P, A_N, Z_P, Z_N
`ifdef USE_POWER_PINS
  , VB, VCC, VEE
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE;
`endif
  input A_P, A_N;
  output Z_P, Z_N;
  wire A = (A_P ^ A_N) ? A_P : 1'bx;
  assign Z_P = A;
  assign Z_N = ~Z_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (A_P => Z_P) = (2.86, 2.38);
    (A_N => Z_P) = (2.86, 2.38);
    (A_P => Z_N) = (2.38, 2.86);
    (A_N => Z_N) = (2.38, 2.86);
  endspecify
endmodule
