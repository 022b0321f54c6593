"""Checks of a Liberty file against what it describes: its tables read back, and one arc per
cell re-simulated (a fresh extracted simulation at one grid point) within RESIM_TOLERANCE."""
import re
from pathlib import Path

from .. import design, spec
from ..cells import get

RESIM_TOLERANCE = spec.get("liberty.resim_tolerance")     # docs/spec.md 6


def cell_block(text: str, cell: str) -> str:
    m = re.search(r"\n\s*cell \(" + re.escape(cell) + r"\) \{", text)
    if not m:
        raise KeyError(f"no cell {cell} in the Liberty text")
    k, depth = m.end(), 1
    while depth:
        depth += text[k] == "{"
        depth -= text[k] == "}"
        k += 1
    return text[m.end():k]


def arc_value(text: str, cell: str, pin: str, related: str, table: str, i: int, j: int) -> float:
    """Value [i][j] of table `table` of the timing arc related_pin `related` on pin `pin`."""
    body = cell_block(text, cell)
    pm = re.search(r"\n\s*pin \(" + re.escape(pin) + r"\) \{(.*?)\n    \}", body, re.S)
    if not pm:
        raise KeyError(f"{cell}: no pin {pin}")
    for tm in re.finditer(r"timing \(\) \{(.*?)\n      \}", pm.group(1), re.S):
        t = tm.group(1)
        if f'related_pin : "{related}";' not in t:
            continue
        m = re.search(re.escape(table) + r" \(\w+\) \{\s*values \((.*?)\);", t, re.S)
        if m:
            rows = re.findall(r'"([^"]*)"', m.group(1))
            return float(rows[i].split(",")[j])
    raise KeyError(f"{cell}.{pin}: no {table} related to {related}")


def resim_arc(cell: str):
    """(input, output pin, related pin, table name, i, j) of the arc re-simulated for a cell:
    its first input to its true output, the cell_rise (or cell_fall) at the middle point."""
    spec = get(cell)
    x = "CK" if spec.sequential else spec.inputs[0]
    out = f"{spec.outputs[0]}_P" if spec.outputs else spec.cmos_outputs[0]
    return x, out, f"{x}_P", 1, 1


def resim_check(cell: str, lib_text: str, corner: str = "typ", temp: float = 27.0) -> dict:
    from ..charact import nldm
    spec = get(cell)
    x, out, rel, i, j = resim_arc(cell)
    slews = design.NLDM_SLEWS_PS
    loads = design.NLDM_LOADS_CMOS_FF if spec.cmos_outputs else design.NLDM_LOADS_FF
    fresh = nldm.characterise(cell, [corner], [temp], tag="resim", point=(slews[i], loads[j]))[corner][temp]
    res = {}
    for table in ("cell_rise", "cell_fall"):
        vals = [a[table][0][0] for a in fresh if a["from"] == x and a.get(table) and a[table][0][0] is not None]
        if not vals:
            continue
        try:
            lib = arc_value(lib_text, cell, out, rel, table, i, j)
        except KeyError:
            continue
        sim = max(vals)
        res[table] = {"liberty_ps": lib, "sim_ps": sim, "error": abs(lib / sim - 1)}
    ok = bool(res) and all(v["error"] <= RESIM_TOLERANCE for v in res.values())
    return {"cell": cell, "arc": f"{rel}->{out}", "tables": res, "ok": ok}
