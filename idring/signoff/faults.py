"""Damaged copies that the sign-off must reject: proof that each check can fail.

- m1_spacing: a Metal1 square 0.10 um above the VEE rail (rule M1.b asks 0.18).
- swapped_inputs: the schematic with A_P and A_N exchanged on the devices (ports kept).
"""
import re
from pathlib import Path

import klayout.db as db

from .. import paths, tech
from ..cells import build as cbuild, get

FAULTS = paths.BUILD / "faults"
M1_GAP = 0.10


def m1_spacing(name: str) -> Path:
    ly = cbuild.read(name)
    top = ly.cell(name)
    y0 = tech.RAIL_WIDTH / 2 + M1_GAP
    top.shapes(ly.layer(*tech.LAYERS["Metal1"])).insert(db.DBox(0.5, y0, 1.0, y0 + 0.5))
    out = FAULTS / f"{name}_m1_spacing.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def swapped_inputs(name: str, a: str = "A_P", b: str = "A_N") -> Path:
    text = get(name).schematic.read_text()
    lines = []
    for ln in text.splitlines():
        if ln.strip() and not ln.startswith(("*", ".")):
            ln = re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, ln)
        lines.append(ln)
    out = FAULTS / f"{name}_swapped_{a}_{b}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    if out.read_text() == text:
        raise RuntimeError(f"{name}: no device line uses {a}/{b}, nothing was swapped")
    return out
