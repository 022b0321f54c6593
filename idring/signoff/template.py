"""Template conformance of a built cell: boundary on the grid, rails and VB track where
every other cell has them (so abutment makes continuous lines), every pin of the cell
definition present, signal pins on the column grid, kit devices unrotated."""
import klayout.db as db

from .. import tech
from ..cells import build as cbuild, get
from ..verdict import need

EPS = 1e-6


def _on_grid(v: float, g: float) -> bool:
    return abs(v / g - round(v / g)) < 1e-6


def check(name: str, ly: db.Layout | None = None) -> list:
    """Problems found (empty list: conforms) in the built cell, or in layout `ly` if given."""
    spec = get(name)
    ly = ly or cbuild.read(name)
    top = ly.cell(name)
    need(top is not None, f"no cell {name} in the layout")
    probs = []
    bnd = db.Region(top.shapes(ly.layer(*tech.LAYERS["prBoundary"]))).bbox().to_dtype(ly.dbu)
    if bnd.empty():
        return ["no prBoundary"]
    if bnd.left != 0 or bnd.bottom != 0:
        probs.append(f"prBoundary origin {bnd.p1} is not (0, 0)")
    if abs(bnd.height() - tech.CELL_HEIGHT) > EPS:
        probs.append(f"height {bnd.height()} != template {tech.CELL_HEIGHT}")
    if not _on_grid(bnd.width(), tech.COL):
        probs.append(f"width {bnd.width()} not a multiple of {tech.COL}")
    pins = cbuild.pin_shapes(ly, top)
    w, h, r = bnd.width(), tech.CELL_HEIGHT, tech.RAIL_WIDTH / 2
    vb = tech.VB_WIDTH / 2
    want = {"VEE": ("Metal1", db.DBox(0, -r, w, r)), "VCC": ("Metal1", db.DBox(0, h - r, w, h + r)),
            "VB": ("Metal3", db.DBox(0, tech.VB_Y - vb, w, tech.VB_Y + vb))}
    for net, (lname, box) in want.items():
        if not any(l == lname and b == box for l, b in pins.get(net, [])):
            probs.append(f"{net}: no {lname} pin {box} spanning the cell")
    for net in spec.signal_pins:
        shapes = pins.get(net, [])
        if not shapes:
            probs.append(f"pin {net} missing")
        for lname, b in shapes:
            if lname != "Metal2" or not _on_grid(b.center().x, tech.COL):
                probs.append(f"pin {net} {lname} {b} is not a Metal2 column on the {tech.COL} grid")
    extra = set(pins) - set(spec.pins)
    if extra:
        probs.append(f"pins not in the cell definition: {sorted(extra)}")
    for inst in top.each_inst():
        t = inst.dcplx_trans
        if t.angle != 0 or t.is_mirror() or abs(t.mag - 1) > EPS:
            probs.append(f"device {inst.cell.name} placed rotated/mirrored ({t})")
    return probs
