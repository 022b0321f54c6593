"""The library sheet: every cell to be signed off, once, side by side with GAP between them,
checked by one kit DRC run, each item then attributed to the cell it lies on.

Why one run: the kit's run_drc.py costs about 11 s even on the 0.48 um fill cell (Python and
two KLayout start-ups, the decks' set-up, the report merge), so 23 separate runs spent most of
their time starting. Why GAP = 100 um: the deck's largest interaction distance is 50 um
(LBE.e; Pad.a1's 150 um is a width on Passiv, which no cell draws), so nothing of one cell
can take part in a rule with another. Flat mode (the kit's other run mode): on this sheet it
took 20 s where deep took 73 s, with the same items (measured once, every cell clean and the
M1.b fault copy found in both). The abutment arrays stay in deep mode, where flat is slower.
"""
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from .. import tech
from . import arrays

GAP = 100.0
MARGIN = 5.0                    # an item within this of a member's bounding box is the member's
TOP = "idring_sheet"
BETWEEN = "library_sheet"       # name of the items that lie on no cell (must be none)


@dataclass
class Sheet:
    layout: db.Layout
    regions: dict = field(default_factory=dict)     # member name -> DBox on the sheet


def build(members: list) -> Sheet:
    """members: [(name, layout, top cell name)]: each member's top cell (with its sub-cells) is
    copied onto the sheet under `name`, left to right, GAP apart."""
    ly = db.Layout()
    ly.dbu = tech.DBU
    top = ly.create_cell(TOP)
    sh = Sheet(ly)
    x = 0.0
    emitters = 0
    for name, src, cell in members:
        if name in sh.regions:
            raise ValueError(f"sheet member {name} given twice")
        c = ly.create_cell(name)
        c.copy_tree(src.cell(cell))
        bb = c.dbbox()
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(x - bb.left, 0))))
        sh.regions[name] = db.DBox(x, bb.bottom, x + bb.width(), bb.top)
        x += bb.width() + GAP
        emitters += arrays.emitters_in(src, src.cell(cell))
    if emitters > arrays.EMITTERS_PER_ARRAY:      # npn13G2.bR counts per run, like the arrays
        raise ValueError(f"sheet holds {emitters} emitters, over {arrays.EMITTERS_PER_ARRAY}")
    return sh


def _bbox(v) -> db.DBox | None:
    for test, get in (("is_polygon", "polygon"), ("is_box", "box"), ("is_edge_pair", "edge_pair"),
                      ("is_edge", "edge"), ("is_path", "path")):
        if getattr(v, test)():
            return getattr(v, get)().bbox()
    return None


def attribute(lyrdbs: list, sh: Sheet) -> dict:
    """{member or BETWEEN: {rule: items}} from the run's report databases. A flat run reports
    every item in the top cell, in sheet coordinates; an item belongs to the member whose
    bounding box, grown by MARGIN (a marker drawn around an edge), holds the centre of its
    shapes; an item anywhere else lies between members."""
    out = {n: {} for n in sh.regions}
    out[BETWEEN] = {}
    for f in lyrdbs:
        r = rdb.ReportDatabase("drc")
        r.load(str(f))
        for item in r.each_item():
            rule = r.category_by_id(item.category_id()).name()
            cell = r.cell_by_id(item.cell_id()).name()
            box = db.DBox()
            for v in item.each_value():
                b = _bbox(v)
                if b is not None:
                    box += b
            owner = BETWEEN
            if cell == TOP and not box.empty():
                c = box.center()
                owner = next((n for n, reg in sh.regions.items() if reg.enlarged(MARGIN, MARGIN).contains(c)),
                             BETWEEN)
            elif cell in sh.regions:             # a report in the member's own cell
                owner = cell
            out[owner][rule] = out[owner].get(rule, 0) + 1
    return out


def write(sh: Sheet, path: Path) -> Path:
    return arrays.write(sh.layout, path)
