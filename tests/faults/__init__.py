"""Deliberate test bugs, made by the tests on copies: never a switch of the product.

Two kinds live here (docs/faults.md lists every fault, the file that plants it and the check
that must reject it):
- `<name>.patch`: a unified diff against the product's sources, applied by tree.patched() to a
  copy of the tree; the copy then runs as the product does (its own build folder).
- damage_layout.py, damage_sim.py: functions that damage a copy of a file the product wrote or
  reads (a GDS, a CDL, an extracted netlist, a Verilog model).
"""
