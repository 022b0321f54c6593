// cml_latch_x1: latch, generated from the idring cell definition (idring/cells).
// Differential pins: X_P true, X_N complement; a non-complementary pair gives x.
`timescale 1ps/1fs
module cml_latch_x1 (D_P, D_N, CK_P, CK_N, Q_P, Q_N
`ifdef USE_POWER_PINS
  , VB, VCC, VEE
`endif
  );
`ifdef USE_POWER_PINS
  input VB;
  inout VCC, VEE;
`endif
  input D_P, D_N, CK_P, CK_N;
  output Q_P, Q_N;
  wire D = (D_P ^ D_N) ? D_P : 1'bx;
  wire CK = (CK_P ^ CK_N) ? CK_P : 1'bx;
  reg q;
  always @* if (CK === 1'b1) q = D;
  else if (CK !== 1'b0) q = 1'bx;
  assign Q_P = q;
  assign Q_N = ~Q_P;
  // delays (ps) from the table at typ 27 C, input transition 15 ps, load 10 fF (idring table)
  specify
    (D_P => Q_P) = (6.73, 6.71);
    (D_N => Q_P) = (6.73, 6.71);
    (D_P => Q_N) = (6.71, 6.73);
    (D_N => Q_N) = (6.71, 6.73);
    (CK_P => Q_P) = (12.10, 12.20);
    (CK_N => Q_P) = (12.10, 12.20);
    (CK_P => Q_N) = (12.20, 12.10);
    (CK_N => Q_N) = (12.20, 12.10);
  endspecify
endmodule
