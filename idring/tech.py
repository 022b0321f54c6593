"""The idring template on IHP SG13G2: grid, cell height, rails, bias track, supply.

Everything that two cells must agree on to abut lives here and nowhere else.
Distances are in micrometres; klayout.db works in database units (DBU).
"""
from dataclasses import dataclass

import klayout.db as db

from . import spec

DBU = 0.001          # um per database unit (the kit's GDS unit)
MFG_GRID = 0.005     # manufacturing grid

# --- kit layers (name -> (layer, datatype)), the kit's own names -------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "pSD": (14, 0), "NWell": (31, 0), "EmWind": (33, 0), "TRANS": (26, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "ThickGateOx": (44, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Metal5.pin": (67, 2), "Metal5.text": (67, 25), "Substrate": (40, 0), "TEXT": (63, 0), "prBoundary": (189, 4),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}

# --- the routing grid ---------------------------------------------------------
TRACK = 0.42         # horizontal-track pitch (Metal1/3/5), also the row-height unit
COL = 0.48           # column pitch (Metal2/4 vertical tracks); cell widths are multiples

# --- the template ------------------------------------------------------------
CELL_TRACKS = 30                     # every cell is this many tracks tall
CELL_HEIGHT = CELL_TRACKS * TRACK    # 12.60 um
RAIL_WIDTH = 0.84                    # Metal1 VCC/VEE rails, centred on the cell edge (half inside)
VB_TRACK = 3                         # VB on Metal3, centred on track 3 from the bottom ...
VB_Y = VB_TRACK * TRACK              # ... = 1.26 um, the same in every cell so a row forms one line
VB_WIDTH = 0.30                      # Metal3; carries only base currents (uA per gate)
TAP_STRIP = 0.50                     # Activ+pSD substrate strip under VEE, centred on y = 0

# --- supply ------------------------------------------------------------------
# VCC = 3.3 V shares the sg13g2_io pads' IO supply; VEE = 0 V is the p-substrate.
# Headroom (README "Headroom"): a one-level gate stacks pair + series diode + tail +
# emitter resistor: 3.3 - 2*VBE - V_RE across the tail stays under 1.6 V from -40 to 150 C.
VCC = spec.get("supply.vcc")       # docs/spec.md 1
VEE = float(spec.get("supply.vee"))
VDD = spec.get("supply.vdd")       # the converters' CMOS supply


@dataclass(frozen=True)
class Rules:
    """The kit's rule values that the generators draw to (SG13G2 layout rules)."""
    cont: float = 0.16
    cont_space: float = 0.18
    cont_activ_enc: float = 0.07
    m1_width: float = 0.16
    m1_space: float = 0.18
    m1_cont_enc: float = 0.05      # endcap enclosure used everywhere (>= M1.c1)
    mx_width: float = 0.20         # Metal2..Metal5
    mx_space: float = 0.21
    via: float = 0.19              # Via1..Via4
    via_space: float = 0.22
    via_enc: float = 0.05          # metal enclosure of a via on all sides (endcap rule everywhere)
    psd_activ_enc: float = 0.03    # pSD over a substrate-tap Activ
    activ_space: float = 0.21
    psd_space: float = 0.31


RULES = Rules()


def layer(ly: db.Layout, name: str) -> int:
    """Layer index in `ly` of the kit layer `name`."""
    ln, dt = LAYERS[name]
    return ly.layer(ln, dt)


def snap(x: float, grid: float = MFG_GRID) -> float:
    """Round a coordinate to the manufacturing grid (or to another grid)."""
    return round(round(x / grid) * grid, 6)


def snap_up(x: float, grid: float) -> float:
    """Smallest multiple of `grid` that is >= x."""
    import math
    return round(math.ceil(x / grid - 1e-9) * grid, 6)
