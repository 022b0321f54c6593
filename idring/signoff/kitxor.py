"""Proof that no idring cell is a kit cell: XOR of Activ, GatPoly and Metal1 against every
cell of the kit's sg13g2_stdcell GDS, each cell taken relative to its prBoundary origin.
A pair is "equal" when all three XORs are empty."""
from pathlib import Path

import klayout.db as db

from .. import kit, tech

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


def equal_to_kit(gds: Path, topcell: str, kit_gds: Path | None = None) -> list:
    """Names of kit cells whose Activ, GatPoly and Metal1 equal those of `topcell`."""
    ours = db.Layout()
    ours.read(str(gds))
    mine = _signature(ours, ours.cell(topcell))
    ref = db.Layout()
    ref.read(str(kit_gds or kit_stdcell_gds()))
    equal = []
    for c in ref.each_cell():
        if c.is_pcell_variant() or c.is_library_cell():
            continue
        theirs = _signature(ref, c)
        if all((mine[n] ^ theirs[n]).is_empty() for n in LAYERS):
            equal.append(c.name)
    return equal
