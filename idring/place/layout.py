"""The structure's GDS: the placed library cells (each instance named by GDS property 1), then
the router's shapes and the port labels in the top cell. Written without timestamps, so one
placement and one routing give the same bytes."""
from pathlib import Path

import klayout.db as db

from .. import tech
from ..cells import build as cbuild
from .geometry import Routes
from .placer import Placement

NAME_PROPERTY = 1          # GDS PROPATTR of an instance's name (the trace reads it)


def row_trans(row: int, x_um: float) -> db.DTrans:
    """A cell's placement in row `row` at x: odd rows mirrored about x, so rows share rails."""
    if row % 2:
        return db.DTrans(db.DTrans.M0, db.DVector(x_um, (row + 1) * tech.CELL_HEIGHT))
    return db.DTrans(db.DVector(x_um, row * tech.CELL_HEIGHT))


def assemble(p: Placement) -> db.Layout:
    """The placed cells, no routes yet."""
    ly = db.Layout()
    ly.dbu = tech.DBU
    top = ly.create_cell(p.name)
    for s in p.slots:
        c = cbuild.load_into(ly, s.cell)
        inst = top.insert(db.DCellInstArray(c.cell_index(), row_trans(s.row, s.x * tech.COL)))
        inst.set_property(NAME_PROPERTY, s.inst)
    return ly


def draw(ly: db.Layout, routes: Routes, labels: list) -> None:
    """The router's shapes and the port labels [(text, layer, x nm, y nm)] into the top cell."""
    top = ly.top_cell()
    for r in routes.shapes:
        top.shapes(tech.layer(ly, r.layer)).insert(db.Box(r.x1, r.y1, r.x2, r.y2))
    for text, lname, x, y in labels:
        top.shapes(tech.layer(ly, f"{lname}.text")).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def write(ly: db.Layout, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    ly.write(str(tmp), opt)
    tmp.replace(path)
    return path
