"""Checks of a Liberty file against what it describes: its tables read back, and one arc per
cell re-simulated (a fresh extracted simulation at one grid point) within RESIM_TOLERANCE
(docs/spec.md section 6). The verdict is resim_verdict, a function of the numbers alone."""
import math
import re

from .. import design, spec
from ..cells import get
from ..verdict import CannotJudge, need

RESIM_TOLERANCE = spec.get("liberty.resim_tolerance")     # docs/spec.md 6


def cell_block(text: str, cell: str) -> str:
    m = re.search(r"\n\s*cell \(" + re.escape(cell) + r"\) \{", text)
    if not m:
        raise KeyError(f"no cell {cell} in the Liberty text")
    k, depth = m.end(), 1
    while depth:
        need(k < len(text), f"Liberty cell {cell}: its braces are never closed")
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
            rows = [r.split(",") for r in re.findall(r'"([^"]*)"', m.group(1))]
            need(i < len(rows) and j < len(rows[i]), f"{cell}.{pin} {table} ({related}): no point [{i}][{j}]")
            try:
                return float(rows[i][j])
            except ValueError:
                raise CannotJudge(f"{cell}.{pin} {table} ({related}): {rows[i][j]!r} is not a number") from None
    raise KeyError(f"{cell}.{pin}: no {table} related to {related}")


def resim_arc(cell: str):
    """(input, output pin, related pin, i, j) of the arc re-simulated for a cell: its first input
    (the clock of a clocked cell) to its true output, its cell_rise and cell_fall at grid point
    [i][j], the middle one."""
    spec = get(cell)
    x = "CK" if spec.sequential else spec.inputs[0]
    out = f"{spec.outputs[0]}_P" if spec.outputs else spec.cmos_outputs[0]
    return x, out, f"{x}_P", 1, 1


TABLES = ("cell_rise", "cell_fall")      # the delays of the arc that are re-simulated, both
_ULP = 1e-9       # the float error of the division itself, far below the tolerance


def worst_simulated(vals) -> float | None:
    """The simulated delay a Liberty value stands for: the largest of the fresh arcs' values
    (a Liberty delay is an upper bound for STA); None when there is none."""
    vals = [v for v in vals if v is not None]
    return max(vals) if vals else None


def resim_verdict(liberty_ps: dict, sim_ps: dict, tol: float = RESIM_TOLERANCE) -> dict:
    """The re-simulation verdict of one arc, from its Liberty values {table: ps or None} and the
    fresh simulation's values {table: [ps, ...]}: every table of TABLES has a Liberty value and at
    least one simulated value, both above zero, and |Liberty / simulated - 1| <= tol (docs/spec.md
    section 6, liberty.resim_tolerance; equal to the tolerance passes). A table missing on either
    side fails; no table compared fails."""
    res, problems = {}, []
    for table in TABLES:
        lib, sim = liberty_ps.get(table), worst_simulated(sim_ps.get(table) or [])
        if lib is None:
            problems.append(f"{table}: not in the Liberty")
        if sim is None:
            problems.append(f"{table}: not measured by the fresh simulation")
        if lib is None or sim is None:
            continue
        if not (lib > 0 and sim > 0):
            problems.append(f"{table}: Liberty {lib} ps, simulated {sim} ps: a delay must be above zero")
            continue
        err = abs(lib / sim - 1)
        res[table] = {"liberty_ps": lib, "sim_ps": sim, "error": err}
        if err > tol * (1 + _ULP):
            problems.append(f"{table}: Liberty {lib} ps against simulated {sim} ps, {err:.1%} off (at most {tol:.0%})")
    if not res and not problems:
        problems.append("no table compared")
    return {"tables": res, "problems": problems, "ok": bool(res) and not problems}


def liberty_values(lib_text: str, cell: str, out: str, rel: str, i: int, j: int) -> dict:
    """{table: Liberty value or None (no such cell, pin, arc or table)} of the re-simulated arc."""
    vals = {}
    for table in TABLES:
        try:
            vals[table] = arc_value(lib_text, cell, out, rel, table, i, j)
        except KeyError:
            vals[table] = None
    return vals


def resim_check(cell: str, lib_text: str, corner: str = "typ", temp: float = 27.0) -> dict:
    from ..charact import nldm
    spec = get(cell)
    x, out, rel, i, j = resim_arc(cell)
    lib = liberty_values(lib_text, cell, out, rel, i, j)
    slews = design.NLDM_SLEWS_PS
    loads = design.NLDM_LOADS_CMOS_FF if spec.cmos_outputs else design.NLDM_LOADS_FF
    fresh = nldm.characterise(cell, [corner], [temp], tag="resim", point=(slews[i], loads[j]))[corner][temp]
    sim = {t: [a[t][0][0] for a in fresh if a["from"] == x and a.get(t)] for t in TABLES}
    return {"cell": cell, "arc": f"{rel}->{out}", **resim_verdict(lib, sim)}


# --- the library header against docs/spec.md ---------------------------------------------------
def header_stated() -> dict:
    """{Liberty library attribute: (spec key, value)} of what docs/spec.md states for every
    Liberty header (sections 1, 3 and 6.1)."""
    from .liberty import HEADER_KEYS
    out = {**HEADER_KEYS, "nom_voltage": "supply.vcc",
           "voltage_map VCC": "supply.vcc", "voltage_map VEE": "supply.vee", "voltage_map VDD": "supply.vdd"}
    return {a: (k, spec.get(k)) for a, k in out.items()}


def header_attributes_read(text: str) -> dict:
    """{attribute: [raw values]} of the library-level simple attributes (`name : value;`) and
    voltage_map entries (`voltage_map VCC`) of a Liberty text, up to its first cell."""
    need(text.strip(), "Liberty: the text is empty")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    lib = re.search(r"^\s*library\s*\(\s*\w+\s*\)\s*\{", text, re.M)
    need(lib, "Liberty: no `library (name) {` group")
    out, depth = {}, 1
    for ln in text[lib.end():].splitlines():
        if re.match(r"\s*cell\s*\(", ln) and depth == 1:
            break
        if depth == 1:
            m = re.fullmatch(r"\s*(\w+)\s*:\s*([^;{}]+?)\s*;\s*", ln)
            v = re.fullmatch(r"\s*voltage_map\s*\(\s*(\w+)\s*,\s*([^)]+?)\s*\)\s*;\s*", ln)
            if m:
                out.setdefault(m.group(1), []).append(m.group(2).strip('"'))
            elif v:
                out.setdefault(f"voltage_map {v.group(1)}", []).append(v.group(2))
        depth += ln.count("{") - ln.count("}")
    return out


def header_problems(text: str, where: str = "Liberty") -> list:
    """Each header attribute docs/spec.md states (header_stated), present once at library level
    with the stated value; [] when all are."""
    got = header_attributes_read(text)
    probs = []
    for attr, (key, want) in header_stated().items():
        vals = got.get(attr, [])
        if len(vals) != 1:
            probs.append(f"{where}: {attr} {'missing' if not vals else f'stated {len(vals)} times'} "
                         f"(docs/spec.md {key} = {want})")
            continue
        try:
            v = float(vals[0])
        except ValueError:
            raise CannotJudge(f"{where}: {attr} is {vals[0]!r}, not a number") from None
        if not math.isclose(v, float(want), rel_tol=1e-12, abs_tol=1e-12):
            probs.append(f"{where}: {attr} = {vals[0]}, docs/spec.md {key} = {want}")
    return probs
