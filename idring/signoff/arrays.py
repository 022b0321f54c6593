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


# The kit's maximal deck recommends at most 4000 npn13G2 emitters per chip (npn13G2.bR), and
# each DRC run is a chip: the every-pair sequence is cut into arrays that stay below it.
EMITTERS_PER_ARRAY = 3900


def emitters(name: str) -> int:
    """npn13G2 emitter fingers of a built cell (its EmWind shapes)."""
    ly = cbuild.read(name)
    li = ly.find_layer(*tech.LAYERS["EmWind"])
    return 0 if li is None else sum(1 for _ in ly.cell(name).begin_shapes_rec(li).each())


def abutment_arrays(names: list) -> list:
    """Layouts that together hold every ordered pair of `names` side by side (consecutive
    chunks of the every-pair sequence, overlapping by one cell), each under the emitter budget
    with three rows (upright, flipped, upright)."""
    seq = every_pair_sequence(names)
    em = {n: emitters(n) for n in names}
    out, start = [], 0
    while start < len(seq) - 1:
        end, total = start, 0
        while end < len(seq) and total + 3 * em[seq[end]] <= EMITTERS_PER_ARRAY:
            total += 3 * em[seq[end]]
            end += 1
        if end - start < 2:
            raise ValueError(f"{seq[start]} and {seq[start + 1]} exceed {EMITTERS_PER_ARRAY} emitters in three rows")
        out.append(abutment_array(seq[start:end], f"idring_abut_{len(out)}"))
        start = end - 1
    return out


def abutment_array(seq: list, top: str = "idring_abut") -> db.Layout:
    """Three rows of the cells in `seq`, in that order: upright, flipped (reversed), upright
    (rotated by half), sharing VCC between rows 0 and 1 and VEE between rows 1 and 2."""
    ly = db.Layout()
    ly.dbu = tech.DBU
    topc = ly.create_cell(top)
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
