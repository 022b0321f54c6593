"""The kit's device PCells (library SG13_dev) as idring uses them.

Devices are placed unrotated (rotated HBTs fail the kit's LVS, kit issue #896).
Terminal positions are read from the PCell's own pin shapes, never assumed.
"""
from dataclasses import dataclass, field

import klayout.db as db

from . import kit
from .tech import LAYERS, snap

LIB = "SG13_dev"

# npn13G2 emitter-finger pitch and substrate-ring geometry (read off the PCell, Nx = 1..10)
NPN_FINGER_PITCH = 1.85
NPN_RING_OUT = 3.15     # Activ ring outer edge, from the first/last finger centre (x) ...
NPN_RING_W = 0.50       # ... ring width
NPN_RING_BOTTOM = -3.13  # Activ ring outer edge below the device origin (y)
NPN_PSD_OUT = 3.35      # pSD outer edge beyond the first/last finger (x)


@dataclass
class Placed:
    """A device instance and its terminal shapes in cell coordinates (um boxes)."""
    kind: str
    name: str
    params: dict
    x: float
    y: float
    inst: db.Instance
    terminals: dict = field(default_factory=dict)   # terminal -> (layer name, db.DBox)
    bbox: db.DBox = None


def _pin_boxes(cell: db.Cell, ly: db.Layout, lname: str):
    ln, _ = LAYERS[lname]
    li = ly.find_layer(ln, 2)
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        out.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return out


def _pcell(ly: db.Layout, name: str, params: dict) -> db.Cell:
    kit.load_pcells()
    with kit.quiet_stderr():
        c = ly.create_cell(name, LIB, params)
    if c is None:
        raise kit.KitMissing(f"PCell {name} not found in the kit library {LIB}")
    return c


def npn13g2(ly: db.Layout, top: db.Cell, name: str, nx: int, x: float, y: float) -> Placed:
    """npn13G2 with Nx emitter fingers, first finger centred at (x, y).
    Terminals: C = top Metal1 bar, B = bottom Metal1 bar, E = Metal2 emitter strap."""
    c = _pcell(ly, "npn13G2", {"Nx": nx})
    t = db.DTrans(db.DVector(snap(x), snap(y)))
    inst = top.insert(db.DCellInstArray(c.cell_index(), t))
    m1 = sorted(_pin_boxes(c, ly, "Metal1"), key=lambda b: b.center().y)
    m2 = _pin_boxes(c, ly, "Metal2")
    assert len(m1) == 2 and len(m2) == 1, "npn13G2 PCell pins changed"
    # E: the drawn Metal2 strap is wider than its pin; use the drawn shape for routing
    e_drawn = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["Metal2"]))).bbox().to_dtype(ly.dbu)
    term = {"C": ("Metal1", m1[1].transformed(t)), "B": ("Metal1", m1[0].transformed(t)),
            "E": ("Metal2", e_drawn.transformed(t))}
    return Placed("npn13G2", name, {"Nx": nx}, x, y, inst, term, c.dbbox().transformed(t))


def npn_span(nx: int) -> float:
    """x distance from the first to the last emitter finger."""
    return NPN_FINGER_PITCH * (nx - 1)


def rppd(ly: db.Layout, top: db.Cell, name: str, w: float, l: float, x: float, y: float) -> Placed:
    """rppd of width w and body length l (um), body's lower-left corner at (x, y).
    Terminals: PLUS = bottom Metal1 head, MINUS = top Metal1 head."""
    c = _pcell(ly, "rppd", {"w": f"{w:g}u", "l": f"{l:g}u"})
    t = db.DTrans(db.DVector(snap(x), snap(y)))
    inst = top.insert(db.DCellInstArray(c.cell_index(), t))
    m1 = sorted(_pin_boxes(c, ly, "Metal1"), key=lambda b: b.center().y)
    term = {"PLUS": ("Metal1", m1[0].transformed(t)), "MINUS": ("Metal1", m1[1].transformed(t))}
    return Placed("rppd", name, {"w": w, "l": l}, x, y, inst, term, c.dbbox().transformed(t))


def ptap1(ly: db.Layout, top: db.Cell, name: str, w: float, l: float, x: float, y: float) -> Placed:
    c = _pcell(ly, "ptap1", {"w": f"{w:g}u", "l": f"{l:g}u"})
    t = db.DTrans(db.DVector(snap(x), snap(y)))
    inst = top.insert(db.DCellInstArray(c.cell_index(), t))
    m1 = _pin_boxes(c, ly, "Metal1")
    return Placed("ptap1", name, {"w": w, "l": l}, x, y, inst,
                  {"T": ("Metal1", m1[0].transformed(t))}, c.dbbox().transformed(t))


def rppd_length(r_ohm: float, w: float) -> float:
    """Body length (um) that gives resistance r_ohm at width w, by the kit's own calculator."""
    kit.load_pcells()
    from sg13g2_pycell_lib.ihp.utility_functions import CbResCalc
    l_m = CbResCalc("l", r_ohm, 0, w * 1e-6, 0, 0.18e-6, "rppd")
    return snap(l_m * 1e6)


def rppd_value(w: float, l: float) -> float:
    """Nominal resistance (ohm) of an rppd of width w and length l (um), kit calculator."""
    kit.load_pcells()
    from sg13g2_pycell_lib.ihp.utility_functions import CbResCalc
    return CbResCalc("R", 0, l * 1e-6, w * 1e-6, 0, 0.18e-6, "rppd")


def rppd_width(r_ohm: float, l: float) -> float:
    """Width (um) that gives resistance r_ohm at body length l, by the kit's own calculator."""
    kit.load_pcells()
    from sg13g2_pycell_lib.ihp.utility_functions import CbResCalc
    return snap(CbResCalc("w", r_ohm, l * 1e-6, 0, 0, 0.18e-6, "rppd") * 1e6)


def rppd_min_length() -> float:
    """The shortest rppd body (um) the kit's PCell draws (its rppd_minL; DRC Rppd.e)."""
    kit.load_pcells()
    from sg13g2_pycell_lib.ihp.utility_functions import Numeric, techparams
    return snap(Numeric(techparams["rppd_minL"]) * 1e6)


MOS_PCELL = {"nmos": "nmos", "pmos": "pmos", "nmosHV": "nmosHV", "pmosHV": "pmosHV"}
MOS_MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}


def mos(ly: db.Layout, top: db.Cell, kind: str, name: str, w: float, l: float, ng: int, x: float, y: float) -> Placed:
    """A kit MOSFET PCell (nmos, pmos, nmosHV, pmosHV), total width w over ng fingers, Activ's
    lower-left corner at (x, y). Terminals: "SD" = the source/drain Metal1 strips left to right
    (even index: source side, odd: drain side), "G" = the gate fingers (GatPoly)."""
    c = _pcell(ly, MOS_PCELL[kind], {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    t = db.DTrans(db.DVector(snap(x), snap(y)))
    inst = top.insert(db.DCellInstArray(c.cell_index(), t))
    li_m1 = ly.layer(*LAYERS["Metal1"])
    li_gp = ly.layer(*LAYERS["GatPoly"])
    sd = sorted([b.transformed(t) for b in _boxes(c, ly, li_m1)], key=lambda b: b.left)
    gates = sorted([b.transformed(t) for b in _boxes(c, ly, li_gp)], key=lambda b: b.left)
    return Placed(kind, name, {"w": w, "l": l, "ng": ng}, x, y, inst, {"SD": sd, "G": gates},
                  c.dbbox().transformed(t))


def _boxes(cell: db.Cell, ly: db.Layout, li: int) -> list:
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if not sh.is_text():
            out.append(sh.dbbox().transformed(it.dtrans()))
        it.next()
    # merge pieces of one finger (PCells draw some layers in several boxes)
    reg = db.Region()
    for b in out:
        reg.insert(b.to_itype(ly.dbu))
    return [p.bbox().to_dtype(ly.dbu) for p in reg.merged().each()]
