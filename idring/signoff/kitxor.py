"""Proof that no idring cell is a kit cell: XOR of Activ, GatPoly and Metal1 against every
cell of the kit's sg13g2_stdcell GDS, each cell taken relative to its prBoundary origin.
A pair is "equal" when all three XORs are empty. A kit GDS that is missing, empty, does not
read or holds no cell to compare, or a cell of ours that is absent or draws none of the three
layers, cannot be judged (nothing equal to nothing is no proof)."""
from pathlib import Path

import klayout.db as db

from .. import kit, tech
from ..verdict import need, read_into

LAYERS = ("Activ", "GatPoly", "Metal1")


def kit_stdcell_gds() -> Path:
    return kit.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def _signature(ly: db.Layout, cell: db.Cell) -> dict:
    bnd = db.Region(cell.begin_shapes_rec(ly.layer(*tech.LAYERS["prBoundary"]))).bbox()
    shift = db.ICplxTrans(ly.dbu / tech.DBU, 0, False, -bnd.left * ly.dbu / tech.DBU, -bnd.bottom * ly.dbu / tech.DBU)
    out = {}
    for name in LAYERS:
        li = ly.find_layer(*tech.LAYERS[name])
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name] = r.transformed(shift).merged()
    return out


def _read(path: Path, what: str) -> db.Layout:
    return read_into(db.Layout(), path, what)


def equal_to_kit(gds: Path, topcell: str, kit_gds: Path | None = None) -> list:
    """Names of kit cells whose Activ, GatPoly and Metal1 equal those of `topcell`."""
    ours = _read(gds, "cell GDS")
    need(ours.cell(topcell) is not None, f"{gds} holds no cell {topcell}")
    mine = _signature(ours, ours.cell(topcell))
    need(any(not mine[n].is_empty() for n in LAYERS), f"{topcell} draws none of {LAYERS}: nothing to compare")
    ref = _read(kit_gds or kit_stdcell_gds(), "kit GDS")
    equal, compared = [], 0
    for c in ref.each_cell():
        if c.is_pcell_variant() or c.is_library_cell():
            continue
        theirs = _signature(ref, c)
        if all(theirs[n].is_empty() for n in LAYERS):
            continue                        # a cell of the kit with none of the layers (a top, a logo)
        compared += 1
        if all((mine[n] ^ theirs[n]).is_empty() for n in LAYERS):
            equal.append(c.name)
    need(compared, f"kit GDS {kit_gds or kit_stdcell_gds()} holds no cell with {LAYERS} to compare")
    return equal
