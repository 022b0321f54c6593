"""Build cells to build/cells/<cell>.gds and read back what was built."""
from pathlib import Path

import klayout.db as db

from .. import paths, tech
from . import get


def gds_path(name: str) -> Path:
    return paths.CELLS / f"{name}.gds"


def build(name: str) -> Path:
    spec = get(name)
    cv = spec.draw(spec)
    return cv.save(gds_path(name))


class NotBuilt(FileNotFoundError):
    def __str__(self):
        return f"{self.args[0]} is not built: run `idring cells build {self.args[0]}`"


def read(name: str) -> db.Layout:
    get(name)
    p = gds_path(name)
    if not p.exists():
        raise NotBuilt(name)
    ly = db.Layout()
    ly.read(str(p))
    return ly


def load_into(target: db.Layout, name: str) -> db.Cell:
    """Copy a built cell (with its PCell sub-cells) into `target`, once."""
    c = target.cell(name)
    if c is not None:
        return c
    src = read(name)                        # held: its cells die with it
    c = target.create_cell(name)
    c.copy_tree(src.cell(name))
    return c


def pin_shapes(ly: db.Layout, cell: db.Cell) -> dict:
    """{net: [(layer name, DBox), ...]} from pin shapes (datatype 2) and their labels (datatype 25)."""
    out = {}
    for lname in ("Metal1", "Metal2", "Metal3"):
        ln, _ = tech.LAYERS[lname]
        pin_li, txt_li = ly.find_layer(ln, 2), ly.find_layer(ln, 25)
        if pin_li is None or txt_li is None:
            continue
        texts = [(s.text.string, s.text.position().to_dtype(ly.dbu)) for s in cell.shapes(txt_li).each() if s.is_text()]
        for s in cell.shapes(pin_li).each():
            b = s.dbbox()
            for net, pt in texts:
                if b.contains(pt):
                    out.setdefault(net, []).append((lname, b))
    return out


def info(name: str) -> dict:
    ly = read(name)
    top = ly.cell(name)
    if top is None:
        raise RuntimeError(f"{gds_path(name)} has no top cell {name}")
    bnd = db.Region(top.shapes(ly.layer(*tech.LAYERS["prBoundary"]))).bbox().to_dtype(ly.dbu)
    pins = {net: [{"layer": l, "box": [round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)]}
                  for l, b in shapes] for net, shapes in sorted(pin_shapes(ly, top).items())}
    spec = get(name)
    return {"cell": name, "gds": str(gds_path(name)), "schematic": str(spec.schematic),
            "width_um": round(bnd.width(), 3), "height_um": round(bnd.height(), 3), "pins": pins}
