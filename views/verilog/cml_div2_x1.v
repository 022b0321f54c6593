// cml_div2_x1: div2, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_div2_x1 (CK_P, CK_N, Q_P, Q_N
`ifdef USE_POWER_PINS
  , VB, VCC, VEE
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE;
`endif
  input CK_P, CK_N;
  output Q_P, Q_N;
  wire CK = (CK_P ^ CK_N) ? CK_P : 1'bx;
  reg q;
  initial q = 1'b0;   // the silicon starts in either state: compare after the first edge
  always @(posedge CK) q <= ~q;
  assign Q_P = q;
  assign Q_N = ~Q_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (CK_P => Q_P) = (16.57, 17.03);
    (CK_N => Q_P) = (16.57, 17.03);
    (CK_P => Q_N) = (17.03, 16.57);
    (CK_N => Q_N) = (17.03, 16.57);
  endspecify
endmodule
