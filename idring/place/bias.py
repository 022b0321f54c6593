"""The bias placement rule (design.BIAS_GATES_PER_CELL, measured in reports/bias.md) applied
to a structure: how many x1 tails each cell hangs on VB, how many cml_bias it needs.

A cell's load on VB is read from its own schematic: every npn13G2 whose base is VB draws
I = (V_RE + VT ln(Nx I_UNIT / I)) / R from its emitter resistor R (VB sets VBE for
I_UNIT per emitter finger) (a x1 tail: 1 mA; a level
shifter's current source: 0.3 mA per drive), counted in x1 tails (I / I_UNIT), as the rule
was measured.
"""
import math
import re
from functools import lru_cache

from .. import cells, design, devices

VT27 = 0.0258640


def _um(v: str) -> float:
    return float(re.sub(r"u$", "", v))


@lru_cache(maxsize=None)
def tail_units(name: str) -> float:
    """x1 tails of cell `name` on VB (0 for cells that draw nothing from it)."""
    if name == "cml_bias":
        return 0.0                      # the source, not a load
    devs = cells.get(name).subckt()[1]
    res = {}
    for t in devs:
        if t[0][0].upper() == "R" and len(t) >= 5 and t[4] == "rppd":
            p = dict(x.split("=") for x in t[5:] if "=" in x)
            for a, b in ((t[1], t[2]), (t[2], t[1])):
                if b == "VEE":
                    res[a] = devices.rppd_value(_um(p["w"]), _um(p["l"]))
    units = 0.0
    for t in devs:
        if t[0][0].upper() == "Q" and len(t) >= 6 and t[2] == "VB":
            r = res.get(t[3])
            if r is None:
                raise ValueError(f"{name}: {t[0]} is biased from VB but its emitter {t[3]} has no rppd to VEE")
            nx = int(dict(x.split("=") for x in t[6:] if "=" in x).get("Nx", 1))
            i = design.V_RE / r
            for _ in range(20):             # fixed point: the ln term is small
                i = (design.V_RE + VT27 * math.log(nx * design.I_UNIT / i)) / r
            units += i / design.I_UNIT
    return round(units, 3)


def bias_cells(total_units: float) -> int:
    """cml_bias cells for `total_units` x1 tails: one per BIAS_GATES_PER_CELL, at least one."""
    return max(1, math.ceil(total_units / design.BIAS_GATES_PER_CELL - 1e-9))
