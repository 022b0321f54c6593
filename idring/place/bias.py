"""The bias placement rule (bias.gates_per_cell, docs/spec.md section 4.4, measured in
reports/bias.md) applied to a structure: how many x1 tails each cell hangs on VB, how many
cml_bias it needs, and (rule_failures) whether a placement holds the rule: as many cml_bias as
the rule gives for its tails, each in the middle of its share of them (bias.centre_imbalance).

A cell's load on VB is read from its own schematic: every npn13G2 whose base is VB draws
I = (V_RE + VT ln(Nx I_UNIT / I)) / R from its emitter resistor R (VB sets VBE for
I_UNIT per emitter finger) (a x1 tail: 1 mA; a level
shifter's current source: 0.3 mA per drive), counted in x1 tails (I / I_UNIT), as the rule
was measured.
"""
import math
import re
from functools import lru_cache

from .. import cells, design, devices, spec
from ..verdict import CannotJudge, need, read_json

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


SCALE = 1000                    # tails in integer thousandths, as the placer weighs them
CENTRE_IMBALANCE = spec.get("bias.centre_imbalance")    # largest cell loads (docs/spec.md section 4.4)


def weights(cells_: list) -> list:
    """Each cell's tails on VB in thousandths of a x1 tail (the placer's and the check's unit)."""
    return [round(tail_units(c) * SCALE) for c in cells_]


def share_window(k: int, n: int, total: int, umax: int) -> tuple:
    """(low, high) of twice the tails (thousandths) left of bias cell k of n: twice its share
    (k + 1/2) total / n, give or take bias.centre_imbalance times the largest cell's load (umax)."""
    share2 = round((2 * k + 1) * total / n)
    slack = round(CENTRE_IMBALANCE * umax)
    return share2 - slack, share2 + slack


def rule_failures(slots: list) -> list:
    """What a placement (slots with inst, cell, row, x, width) breaks of the bias rule: the count
    of cml_bias against bias_cells of its tails, and each bias cell's place in the middle of its
    share (the tails whose centre is left of or at its centre). [] when the rule holds."""
    load = [s for s in slots if s["cell"] not in ("cml_bias", "cml_fill")]
    biases = sorted((s for s in slots if s["cell"] == "cml_bias"), key=lambda s: s["x"])
    w = weights([s["cell"] for s in load])
    total = sum(w)
    out = []
    need_n = bias_cells(total / SCALE)
    if len(biases) != need_n:
        out.append(f"{len(biases)} cml_bias for {total / SCALE:g} x1 tails: the rule "
                   f"({design.BIAS_GATES_PER_CELL} a cell, at least one) needs {need_n}")
    if not biases or not load:
        return out
    umax = max(w)
    for k, b in enumerate(biases):
        centre = 2 * b["x"] + b["width"]
        left2 = 2 * sum(u for s, u in zip(load, w) if 2 * s["x"] + s["width"] <= centre)
        lo, hi = share_window(k, len(biases), total, umax)
        if not lo <= left2 <= hi:
            out.append(f"{b['inst']}: {left2 / 2 / SCALE:g} x1 tails left of its centre, its share "
                       f"{(lo + hi) / 4 / SCALE:g} +- {(hi - lo) / 4 / SCALE:g}")
    return out


def read_slots(path) -> list:
    """The slots of a placement.json the flow wrote; CannotJudge when missing or garbled."""
    data = read_json(path, "placement")
    try:
        slots = data["slots"]
        for s in slots:
            need(isinstance(s["cell"], str) and all(isinstance(s[k], int) for k in ("row", "x", "width")),
                 f"{path}: slot {s!r} lacks a cell name or an integer row, x or width")
    except (ValueError, KeyError, TypeError) as e:
        raise CannotJudge(f"{path}: garbled placement ({type(e).__name__}: {e})") from None
    need(slots, f"{path}: a placement with no slots")
    return slots
