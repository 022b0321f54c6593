"""Placement and wiring idioms for rows of npn13G2 on the template.

One device row per cell: HBT origins at DEVICE_Y, so each device's substrate ring
(Activ + pSD) lies on the VEE tap strip and is contacted there. Neighbouring HBTs
share their ring edge. Pins are Metal2 columns on the 0.48 um grid: inputs below the
emitter band (bases), outputs above it (collectors).
"""
import klayout.db as db

from .. import devices, tech
from ..tech import RULES, snap, snap_up
from .canvas import Canvas

# Device origin height: ring bottom edge (-3.13 .. -2.63 from origin) centred on y = 0.
DEVICE_Y = -(devices.NPN_RING_BOTTOM + devices.NPN_RING_W / 2)      # 2.88
BASE_Y = DEVICE_Y - 1.14          # centre of the base Metal1 bar
EMITTER_BAND = (DEVICE_Y - 0.785, DEVICE_Y + 0.77)   # Metal2 emitter straps run in this band
PIN_BELOW = (0.30, None)          # input pin columns: from y=0.30 up to the base via
PIN_ABOVE_TOP = 6.50              # output pin columns: from the collector via up to here
FIRST_X = 3.84                    # first finger of the first HBT (pSD 0.49 from the cell edge)
RING_SHARE = 0.54                 # overlap of neighbouring rings (0.5 um ring each)
# The wiring's resistance: one via cut is about 9 ohm, against a few hundred ohm of
# load and the 30-90 ohm a follower drives from, so every via in a current path of the row
# idioms gets CUTS cuts (a resistor head as many as fit along it; docs/spec.md 5).
CUTS = 2
VIA_PITCH = RULES.via + RULES.via_space          # 0.41
PIN_SHIFT = 0.03                  # a pin's via row off its bar's centre, away from the band (pin_cuts)


def pin_cuts_for(nx: int) -> int:
    """Via1 cuts at a pin of an HBT with nx fingers: the path from one cell's collector to the
    next one's base, whose capacitance grows with nx; three for one finger (about 3 ohm), two
    more per finger along its longer bars."""
    return 1 + 2 * nx


def cuts_along(length: float) -> int:
    """How many via cuts fit along a pad of this length (0.05 enclosure at both ends)."""
    return max(1, int((length - 2 * RULES.via_enc - RULES.via) / VIA_PITCH + 1e-9) + 1)


def npn_row(cv: Canvas, specs, x0: float = FIRST_X, gap_after: dict | None = None):
    """Place HBTs left to right: specs = [(name, nx), ...]. Each next HBT is put at the first
    column position where its ring overlaps the previous one's ring (shared ring edge).
    Returns {name: Placed}."""
    placed = {}
    x = x0
    for name, nx in specs:
        p = devices.npn13g2(cv.ly, cv.top, name, nx, x, DEVICE_Y)
        placed[name] = p
        pitch = devices.npn_span(nx) + 2 * devices.NPN_RING_OUT - RING_SHARE
        x = snap_up(x + pitch, tech.COL)
        if gap_after and name in gap_after:
            x = snap_up(x + gap_after[name], tech.COL)
    return placed


def left_col(p) -> float:
    """Pin column left of an HBT (between its emitter strap and its ring)."""
    return p.x - 1.44


def right_col(p) -> float:
    """Pin column right of an HBT's last finger, on the column grid."""
    return snap_up(p.x + devices.npn_span(p.params["Nx"]) + 1.44, tech.COL)


def bar_to_col(cv: Canvas, p, term: str, xcol: float):
    """Extend the C or B Metal1 bar of HBT p sideways to column xcol and drop a Via1 there.
    Returns the via centre."""
    _, bar = p.terminals[term]
    yc = bar.center().y
    reach = RULES.via / 2 + RULES.via_enc
    cv.rect("Metal1", min(bar.left, xcol - reach), bar.bottom, max(bar.right, xcol + reach), bar.top)
    bar_cuts(cv, bar, xcol)
    return xcol, yc


def bar_cuts(cv: Canvas, bar, x: float):
    """CUTS Via1 cuts along a C or B bar centred at x: the Metal1 pad as tall as the bar (0.24 um
    or more: 0.025 of enclosure, its endcaps along the bar), the Metal2 pad 0.29 tall, clear of
    the emitter band by 0.21 (along the bar, not up it: stacked cuts would bring it onto the band)."""
    w, _ = cv.cuts(1, x, bar.center().y, CUTS, "x")
    e = RULES.via_enc
    cv.rect("Metal1", x - w / 2 - e, bar.bottom, x + w / 2 + e, bar.top)
    yc, h = bar.center().y, RULES.via / 2 + e
    cv.rect("Metal2", x - w / 2 - e, yc - h, x + w / 2 + e, yc + h)


def pin_cuts(cv: Canvas, p, term: str, xcol: float):
    """The C or B bar of p extended to column xcol, with pin_cuts_for(Nx) Via1 cuts in a row
    along it from the column towards the device (a pin's signal crosses them into the next
    cell's base). Returns the via row's centre."""
    _, bar = p.terminals[term]
    e = RULES.via_enc
    # the row sits PIN_SHIFT off the bar's centre, away from the emitter band: a Metal2 pad
    # over 1 um long beside the band (a wide line) wants 0.24 um of space (rule Mn.e)
    yc = bar.center().y + (PIN_SHIFT if term == "C" else -PIN_SHIFT)
    n = pin_cuts_for(p.params["Nx"])
    w = RULES.via + (n - 1) * VIA_PITCH + 2 * e
    side = -1 if xcol > bar.center().x else 1              # the row grows towards the device
    xc = xcol + side * (w / 2 - RULES.via / 2 - e)
    h = RULES.via / 2 + 0.01                                # Metal1 enclosure of Via1 (V1.c)
    cv.rect("Metal1", min(bar.left, xc - w / 2), min(bar.bottom, yc - h), max(bar.right, xc + w / 2),
            max(bar.top, yc + h))
    cv.cuts(1, xc, yc, n, "x")
    cv.rect("Metal2", xc - w / 2, yc - RULES.via / 2 - e, xc + w / 2, yc + RULES.via / 2 + e)
    return xc, yc


def input_pin(cv: Canvas, net: str, p, xcol: float):
    """Base of p to an input pin column: Metal2 from y=0.30 up to the base via row."""
    _, yv = pin_cuts(cv, p, "B", xcol)
    h = RULES.via / 2 + RULES.via_enc
    cv.pin(net, "Metal2", xcol - h, PIN_BELOW[0], xcol + h, yv + h)


def output_pin(cv: Canvas, net: str, p, xcol: float):
    """Collector of p to an output pin column: Metal2 from the collector via row up to PIN_ABOVE_TOP."""
    _, yv = pin_cuts(cv, p, "C", xcol)
    h = RULES.via / 2 + RULES.via_enc
    cv.pin(net, "Metal2", xcol - h, yv - h, xcol + h, PIN_ABOVE_TOP)


def emitter_strap(cv: Canvas, x1: float, x2: float):
    """Metal2 strap in the emitter band from x1 to x2 (joins emitters, carries the tail current)."""
    cv.rect("Metal2", x1, EMITTER_BAND[0], x2, EMITTER_BAND[1])


def diode_connect(cv: Canvas, p, xcol: float, via: bool = True):
    """Tie C and B of p together on Metal1 at column xcol (left of p) and, with `via`, drop a
    Via1 to the emitter band there. Returns the via centre."""
    _, b = p.terminals["B"]
    _, c = p.terminals["C"]
    w = 0.20
    cv.rect("Metal1", xcol - w, b.bottom, b.right, b.top)
    cv.rect("Metal1", xcol - w, c.bottom, c.right, c.top)
    cv.rect("Metal1", xcol - w, b.bottom, xcol + w, c.top)
    if via:
        cv.via(1, xcol, DEVICE_Y, count=CUTS)
    return xcol, DEVICE_Y


def vb_tap(cv: Canvas, p, xcol: float):
    """Base of tail HBT p to the VB track: Metal1 bar -> Via1 -> Metal2 -> Via2 -> Metal3 VB."""
    _, yb = bar_to_col(cv, p, "B", xcol)
    h = RULES.via / 2 + RULES.via_enc
    cv.rect("Metal2", xcol - h, tech.VB_Y - h, xcol + h, yb + h)
    cv.via(2, xcol, tech.VB_Y)


def collector_up(cv: Canvas, p, head):
    """Metal1 from the collector bar of p up to a resistor head above it: as wide as the bar up
    to the head (vias on the bar stay inside it, no notch), as wide as both overlap into it."""
    _, c = p.terminals["C"]
    x1, x2 = max(c.left, head.left), min(c.right, head.right)
    assert x2 - x1 >= 0.3, "resistor head not above the collector bar"
    cv.rect("Metal1", c.left, c.bottom, c.right, head.bottom)
    cv.rect("Metal1", x1, c.bottom, x2, head.top)


def emitter_to_vee(cv: Canvas, p):
    """Emitter of p (Metal2) down past the base bar to a Via1 just above the VEE rail."""
    _, e = p.terminals["E"]
    x = e.center().x if p.params["Nx"] == 1 else p.x
    h = RULES.via / 2 + RULES.via_enc
    y = 0.80                      # via pad 0.18+ below the base bar (1.62), Metal1 on into the rail
    hx = h + (CUTS - 1) * VIA_PITCH / 2
    cv.rect("Metal2", x - hx, y - h, x + hx, e.top)
    cv.via(1, x, y, count=CUTS, axis="x")
    cv.rect("Metal1", x - hx, 0, x + hx, y)


def col_to_col_m2(cv: Canvas, x1: float, y1: float, x2: float, y2: float, y_run: float):
    """Metal2 from (x1, y1) up/down to y_run, across to x2, and to (x2, y2)."""
    h = RULES.via / 2 + RULES.via_enc
    cv.rect("Metal2", x1 - h, min(y1, y_run) - h, x1 + h, max(y1, y_run) + h)
    cv.rect("Metal2", min(x1, x2) - h, y_run - h, max(x1, x2) + h, y_run + h)
    cv.rect("Metal2", x2 - h, min(y2, y_run) - h, x2 + h, max(y2, y_run) + h)


def collector_from_col(cv: Canvas, p, xcol: float):
    """Collector of p reached from a Metal2 emitter band at column xcol (left of p):
    Via1 at (xcol, band centre), Metal1 up to the collector bar, bar extended left."""
    _, c = p.terminals["C"]
    w = 0.20
    cv.via(1, xcol, DEVICE_Y, count=CUTS)
    cv.rect("Metal1", xcol - w, DEVICE_Y - VIA_PITCH / 2, xcol + w, c.top)
    cv.rect("Metal1", xcol - w, c.bottom, c.right, c.top)


def base_from_col(cv: Canvas, p, xcol: float):
    """Base of p reached from a Metal2 emitter band at column xcol (left of p): Via1 at
    (xcol, band centre), Metal1 down to the base bar, bar extended left."""
    _, b = p.terminals["B"]
    w = 0.20
    cv.via(1, xcol, DEVICE_Y, count=CUTS)
    cv.rect("Metal1", xcol - w, b.bottom, xcol + w, DEVICE_Y + VIA_PITCH / 2)
    cv.rect("Metal1", xcol - w, b.bottom, b.right, b.top)


def band_pin(cv: Canvas, net: str, p, xcol: float):
    """Emitter of p (an emitter follower) to an output pin column: the emitter strap is
    continued to xcol and the pin rises from it to PIN_ABOVE_TOP."""
    _, e = p.terminals["E"]
    h = RULES.via / 2 + RULES.via_enc
    cv.rect("Metal2", e.left, EMITTER_BAND[0], xcol + h, EMITTER_BAND[1])
    cv.pin(net, "Metal2", xcol - h, EMITTER_BAND[0], xcol + h, PIN_ABOVE_TOP)


def band_to_vb(cv: Canvas, p, xcol: float):
    """Emitter strap of p down to the VB track at column xcol (Metal2 + Via2)."""
    _, e = p.terminals["E"]
    h = RULES.via / 2 + RULES.via_enc
    cv.rect("Metal2", e.left, EMITTER_BAND[0], xcol + h, EMITTER_BAND[1])
    cv.rect("Metal2", xcol - h, tech.VB_Y - h, xcol + h, EMITTER_BAND[1])
    cv.via(2, xcol, tech.VB_Y)
