"""Damaged copies that the sign-off must reject: proof that each check can fail.

- m1_spacing: a Metal1 square one manufacturing-grid step closer to the VEE rail than rule
  M1.b allows (0.175 um where M1.b asks 0.18).
- swapped_inputs: the schematic with A_P and A_N exchanged on the devices (ports kept).
- vb_via_removed: the Via2 from the VB track to one tail's base removed (LVS: that base floats).
- head_cuts_removed: the Via1 cuts of an inner node (tail emitter to its resistor) removed.
"""
import re
from pathlib import Path

import klayout.db as db

from .. import paths, tech
from ..cells import bjt, build as cbuild, get

FAULTS = paths.BUILD / "faults"
M1_GAP = round(tech.RULES.m1_space - tech.MFG_GRID, 6)     # just past M1.b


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


def vb_via_removed(name: str, hbt: str = "QT") -> Path:
    """The layout with the Via2 that joins the VB track to the base riser of `hbt` (a tail or
    a follower's current source) removed: that base floats, the others stay on VB."""
    from ..cells import stack
    x0, x1 = stack.row_spans(stack.circuit_of(get(name)))[hbt]
    ly = cbuild.read(name)
    top = ly.cell(name)
    shapes = top.shapes(ly.layer(*tech.LAYERS["Via2"]))
    hit = [s for s in shapes.each()
           if x0 <= s.dbbox().center().x < x1 and abs(s.dbbox().center().y - tech.VB_Y) < tech.VB_WIDTH / 2]
    if len(hit) != 1:
        raise RuntimeError(f"{name}: {len(hit)} Via2 on the VB track under {hbt}, expected one")
    shapes.erase(hit[0])
    out = FAULTS / f"{name}_vb_via_removed_{hbt}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def head_cuts_removed(name: str, resistor: str = "RE") -> tuple:
    """The layout without the Via1 cuts that join the tail emitter's Metal2 strap to the top
    head of its degeneration resistor `resistor`: the inner node (tail emitter - RE) opens.
    There are several (stack.py: as many cuts as fit along a head), so no one of them
    alone carries the node: cuts.single_cuts must list none of them. Returns (gds, [(layer, box)])."""
    from ..cells import stack
    from . import cuts
    x0, x1 = stack.row_spans(stack.circuit_of(get(name)))[resistor]
    ly = cbuild.read(name)
    top = ly.cell(name)
    band = bjt.EMITTER_BAND
    on_head = [("Via1", s.dbbox()) for s in top.shapes(ly.layer(*tech.LAYERS["Via1"])).each()
               if x0 <= s.dbbox().center().x < x1 and band[0] <= s.dbbox().center().y <= band[1]]
    if len(on_head) < 2:
        raise RuntimeError(f"{name}: {len(on_head)} Via1 cuts on {resistor}'s head, expected several")
    lone = [c for c in cuts.single_cuts(ly, name) if c in on_head]
    if lone:
        raise RuntimeError(f"{name}: {resistor}'s head hangs on single cuts {lone}")
    for c in on_head:
        if cuts.remove(ly, name, *c) != 1:
            raise RuntimeError(f"{name}: the cut {c} was not removed")
    out = FAULTS / f"{name}_head_cuts_removed_{resistor}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, on_head
