# The second structure: three rows (VCC rails at 12.6 and 37.8 um joined by the right strap,
# VEE rails at 0 and 25.2 um by the left), clocked cells (a latch and a divider on one clock),
# an ECL buffer, a three-level aoi21, a compound nand4 with two inputs on one net, a x4 buffer.
name: mix3
description: clocked, ECL and compound cells in three rows
rows: 3
inputs: [D, CK]
outputs: [Q, Y]
cells:
  b0: cml_buf_x1
  l0: cml_latch_x1
  d0: cml_div2_x1
  e0: ecl_buf_x1
  a0: cml_aoi21_x1
  n0: cml_nand4_x1
  b1: cml_buf_x4
nets:
  D: [b0.A]
  CK: [l0.CK, d0.CK]
  x0: [b0.Z, l0.D, a0.A1]
  x1: [l0.Q, a0.A2, n0.A, n0.B]
  x2: [d0.Q, a0.B1, n0.C]
  x3: [a0.Z, n0.D, e0.A]
  Y: [e0.Z]
  x4: [n0.Z, b1.A]
  Q: [b1.Z]
