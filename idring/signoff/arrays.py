"""Test arrangements for DRC: every cell beside every cell, flipped rows, tap sandwiches.

An abutment array is three rows: row 0 upright, row 1 flipped top-bottom (sharing VCC
with row 0), row 2 upright (sharing VEE with row 1). Along the upright rows the cells follow
an Eulerian circuit of the complete directed graph with self-loops on the cell set, so every
ordered pair (a, b), a next to itself included, abuts left-right exactly once.
"""
import functools
from pathlib import Path

import klayout.db as db

from .. import spec, tech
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


def _width(ly: db.Layout, cell: db.Cell) -> float:
    li = ly.layer(*tech.LAYERS["prBoundary"])
    return db.Region(cell.shapes(li)).bbox().to_dtype(ly.dbu).width()


# The kit's maximal deck recommends at most 4000 npn13G2 emitters per chip (npn13G2.bR), and
# each DRC run is a chip: the every-pair sequence is cut into arrays that stay at or below
# drc.emitters_per_run (docs/spec.md section 6), and so is the library sheet.
EMITTERS_PER_ARRAY = spec.get("drc.emitters_per_run")


def _measures(name: str) -> tuple:
    """(emitters, width in um) of a built cell, read once per version of its GDS."""
    st = cbuild.gds_path(name).stat()
    return _measured(name, st.st_mtime_ns, st.st_size)


@functools.lru_cache(maxsize=None)
def _measured(name: str, mtime_ns: int, size: int) -> tuple:
    ly = cbuild.read(name)
    return emitters_in(ly, ly.cell(name)), _width(ly, ly.cell(name))


def emitters_in(ly: db.Layout, cell: db.Cell) -> int:
    """npn13G2 emitter fingers under `cell` (its EmWind shapes): the kit's 4000-per-chip budget."""
    li = ly.find_layer(*tech.LAYERS["EmWind"])
    return 0 if li is None else sum(1 for _ in cell.begin_shapes_rec(li).each())


def emitters(name: str) -> int:
    """npn13G2 emitter fingers of a built cell (its EmWind shapes)."""
    return _measures(name)[0]


def cell_width(name: str) -> float:
    """Width of a built cell's prBoundary, um."""
    return _measures(name)[1]


def abutment_arrays(names: list) -> list:
    """Layouts that together hold every ordered pair of `names` side by side, upright, once.

    The every-pair sequence S is walked once in stretches that overlap by one cell. Each array
    takes the next stretch A for its row 0 (upright) and, reversed and flipped, for its row 1,
    and the stretch B after A, as wide as A, for its row 2 (upright): rows 0 and 2 of all arrays
    together hold S, so every ordered pair once upright; row 1 holds half of them flipped and
    shares VCC with row 0 and VEE with row 2 over its whole length. (Before, row 2 was row 0
    again, rotated by half: every pair three times and twice the layout for the kit's DRC.)
    Each array stays under the emitter budget."""
    seq = every_pair_sequence(names)
    em = {n: emitters(n) for n in names}
    wd = {n: cell_width(n) for n in names}
    out, start = [], 0
    while start < len(seq) - 1:
        end, total = start, 0                  # A: room for its two rows and a third as large
        while end < len(seq) and total + 3 * em[seq[end]] <= EMITTERS_PER_ARRAY:
            total += 3 * em[seq[end]]
            end += 1
        if end - start < 2:
            raise ValueError(f"{seq[start]} and {seq[start + 1]} exceed {EMITTERS_PER_ARRAY} emitters in three rows")
        b, stop, wide = _row2(seq, names, start, end, em, wd)
        while not wide and end - start > 2:
            # row 2 cannot be as wide as row 0 within what rows 0 and 1 leave of the budget
            # (its cells hold more emitters per um than A's): a shorter A
            end -= 1
            b, stop, wide = _row2(seq, names, start, end, em, wd)
        out.append(abutment_array(seq[start:end], b, f"idring_abut_{len(out)}"))
        start = stop - 1 if end < len(seq) else end - 1
    return out


def _row2(seq: list, names: list, start: int, end: int, em: dict, wd: dict) -> tuple:
    """(row 2, where it stops in seq, whether it is as wide as row 0) of the array whose row 0
    is seq[start:end]: B from A's last cell until as wide as A, within the emitters rows 0 and 1
    leave; when A ends seq, every cell once and then seq again from its start."""
    a = seq[start:end]
    left = EMITTERS_PER_ARRAY - 2 * sum(em[n] for n in a)
    width_a = sum(wd[n] for n in a)
    stop, w, e = end - 1, 0.0, 0           # B: from A's last cell until as wide as A
    while stop < len(seq) and w < width_a and e + em[seq[stop]] <= left:
        w += wd[seq[stop]]
        e += em[seq[stop]]
        stop += 1
    b = seq[end - 1:stop] if stop - (end - 1) >= 2 else []
    if end == len(seq):
        # S is used up: the last row 2 is every cell once (each then sits in every row of
        # some array) and then S again from its start, until as wide as A
        b = [seq[-1]] + list(names)
        e = sum(em[n] for n in b)
        for n in seq[1:]:
            if sum(wd[m] for m in b) >= width_a or e + em[n] > left:
                break
            b.append(n)
            e += em[n]
        if e > left:
            raise ValueError(f"the last array's row 2 ({e} emitters) exceeds what its rows 0 and 1 leave ({left})")
    return b, stop, sum(wd[n] for n in b) >= width_a


def abutment_array(a: list, b: list, top: str = "idring_abut") -> db.Layout:
    """Row 0: the cells of `a` upright; row 1: `a` reversed, flipped (sharing VCC with row 0);
    row 2: the cells of `b` upright (sharing VEE with row 1)."""
    ly = db.Layout()
    ly.dbu = tech.DBU
    topc = ly.create_cell(top)
    rows = [a, list(reversed(a)), b]
    h = tech.CELL_HEIGHT
    for r, row in enumerate(rows):
        x = 0.0
        for name in row:
            c = cbuild.load_into(ly, name)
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
        c = cbuild.load_into(ly, n)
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
