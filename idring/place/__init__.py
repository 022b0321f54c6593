"""Test structures: a YAML case, placed by CP-SAT, routed in differential pairs, proved by z3,
traced from the GDS by networkx, signed off in the kit's DRC and LVS (README "Placement").

case.py (schema) -> netlist.py (CDL from the YAML) -> placer.py (CP-SAT) -> router.py (pairs,
VB, rails) -> layout.py (GDS) -> proof.py (z3 over the router's shapes) / trace.py (networkx over
the GDS alone) -> signoff.py (kit DRC/LVS) -> report.py.
"""
