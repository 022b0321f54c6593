"""Checks of a Liberty file against what it describes: a cell's block read back, the library
header against docs/spec.md (sections 1, 3 and 6.1). (Its entries against a simulation: the
independent bench of the tests, tests/indep, docs/spec.md section 6.2.)"""
import math
import re

from .. import spec
from ..verdict import CannotJudge, need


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
