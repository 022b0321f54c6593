# The first test structure: eight cells in two rows. A fan-out of two (n1) and a
# two-input gate (g0) meet again, so rows flip, routes cross between rows and pairs run in both
# orientations (an output's Z_N lies left of Z_P, an input's A_P left of A_N).
name: chain8
description: buffer chain with a fan-out of two into an AND2, two rows
rows: 2
inputs: [IN]
outputs: [OUT]
cells:
  u0: cml_buf_x1
  u1: cml_buf_x2
  u2: cml_buf_x1
  u3: cml_buf_x1
  g0: cml_and2_x1
  u4: cml_buf_x1
  u5: cml_buf_x1
  u6: cml_buf_x1
nets:
  IN: [u0.A]
  n0: [u0.Z, u1.A]
  n1: [u1.Z, u2.A, u3.A]
  n2: [u2.Z, g0.A]
  n3: [u3.Z, g0.B]
  n4: [g0.Z, u4.A]
  n5: [u4.Z, u5.A]
  n6: [u5.Z, u6.A]
  OUT: [u6.Z]
