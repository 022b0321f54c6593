"""Cells with no logic: the substrate tap and the fill.

cml_tap: the template plus one ptap1 device on VEE, so the substrate tie is a device the
kit's LVS extracts and compares (a hand-drawn tap only merges nets, leaving nothing to check).
cml_fill: rails, substrate strip and VB track only, to close gaps in a row; it has no
devices, so it is signed off by DRC and by a connectivity check of its extracted nets.
"""
import klayout.db as db

from .. import devices, tech
from ..tech import layer
from .canvas import Canvas
from .spec import CellSpec

TAP_COLS = 4
PTAP = 0.78          # ptap1 Activ square (the PCell's minimum)
PTAP_Y = 0.46        # Activ 0.21 above the strip's Activ; its pSD overlaps the strip's


def draw_tap(spec: CellSpec) -> Canvas:
    cv = Canvas(spec.name, TAP_COLS)
    cv.template(tap_contacts=False)      # the substrate tie is the ptap1, nothing else
    x = (cv.width - PTAP) / 2
    t = devices.ptap1(cv.ly, cv.top, "T1", PTAP, PTAP, x, PTAP_Y)
    _, m = t.terminals["T"]
    cv.rect("Metal1", m.left, 0, m.right, m.top)
    # the kit's LVS knows a ptap1 by a "sub!" label on its Substrate marker
    c = t.bbox.center()
    cv.top.shapes(layer(cv.ly, "TEXT")).insert(db.DText("sub!", db.DTrans(db.DVector(c.x, c.y))))
    return cv


def draw_fill(spec: CellSpec) -> Canvas:
    cv = Canvas(spec.name, 1)
    cv.template(tap_strip=False)
    return cv


SPECS = [
    CellSpec(name="cml_tap", family="support", function="tap", drive=0, inputs=(), outputs=(),
             tap="own", draw=draw_tap),
    CellSpec(name="cml_fill", family="support", function="fill", drive=0, inputs=(), outputs=(),
             tap="tapless", draw=draw_fill, has_devices=False),
]
