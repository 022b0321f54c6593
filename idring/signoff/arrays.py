"""Test arrangements for DRC: every cell beside every cell, flipped rows, tap sandwiches.

The abutment array is three rows: row 0 upright, row 1 flipped top-bottom (sharing VCC
with row 0), row 2 upright (sharing VEE with row 1). Along a row the cells follow an
Eulerian circuit of the complete directed graph with self-loops on the cell set, so every
ordered pair (a, b), a next to itself included, abuts left-right exactly once.
"""
from pathlib import Path

import klayout.db as db

from .. import tech
from ..cells import build as cbuild


def every_pair_sequence(names: list) -> list:
    """A cyclic sequence in which every ordered pair of names appears as neighbours once
    (Hierholzer on the complete digraph with loops); length n*n + 1."""
    n = len(names)
    unused = {i: list(range(n)) for i in range(n)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    return [names[i] for i in path]


def _load_into(target: db.Layout, name: str) -> db.Cell:
    """Copy a built cell (with its PCell sub-cells) into `target`, once."""
    c = target.cell(name)
    if c is not None:
        return c
    src = cbuild.read(name)
    c = target.create_cell(name)
    c.copy_tree(src.cell(name))
    return c


def _width(ly: db.Layout, cell: db.Cell) -> float:
    li = ly.layer(*tech.LAYERS["prBoundary"])
    return db.Region(cell.shapes(li)).bbox().to_dtype(ly.dbu).width()


def abutment_array(names: list, top: str = "idring_abut") -> db.Layout:
    ly = db.Layout()
    ly.dbu = tech.DBU
    topc = ly.create_cell(top)
    seq = every_pair_sequence(names)
    rows = [seq, list(reversed(seq)), seq[len(seq) // 2:] + seq[:len(seq) // 2]]
    h = tech.CELL_HEIGHT
    for r, row in enumerate(rows):
        x = 0.0
        for name in row:
            c = _load_into(ly, name)
            if r % 2:   # flipped: mirror about x axis, shift up so it spans r*h .. (r+1)*h
                t = db.DTrans(db.DTrans.M0, db.DVector(x, (r + 1) * h))
            else:
                t = db.DTrans(db.DVector(x, r * h))
            topc.insert(db.DCellInstArray(c.cell_index(), t))
            x += _width(ly, c)
    return ly


def sandwich(name: str, tap: str = "cml_tap") -> db.Layout:
    """tap | cell | tap, the arrangement a tapless cell is signed off in."""
    ly = db.Layout()
    ly.dbu = tech.DBU
    topc = ly.create_cell(f"{name}_between_taps")
    x = 0.0
    for n in (tap, name, tap):
        c = _load_into(ly, n)
        topc.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(x, 0))))
        x += _width(ly, c)
    return ly


def write(ly: db.Layout, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(path)
    return path
