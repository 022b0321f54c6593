"""Drawing on the template: one Canvas per cell, with the rails, tap strip, VB track,
vias and pins every idring cell shares. Geometry code only; cell parameters live in
the cell definitions."""
from pathlib import Path

import klayout.db as db

from .. import tech
from ..tech import RULES, snap, layer

STRIP_INSET = 0.20


class Canvas:
    def __init__(self, name: str, cols: int):
        self.name = name
        self.cols = cols
        self.width = round(cols * tech.COL, 6)
        self.height = tech.CELL_HEIGHT
        self.ly = db.Layout()
        self.ly.dbu = tech.DBU
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.pins = {}       # net -> list of (layer, DBox)

    # -- primitives ---------------------------------------------------------
    def rect(self, lname: str, x1, y1, x2, y2):
        b = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(layer(self.ly, lname)).insert(b)
        return b

    def cuts(self, n: int, x: float, y: float, count: int = 1, axis: str = "y"):
        """`count` Via<n> cuts centred at (x, y) in a line along `axis`, at the via pitch.
        Returns the (w, h) the cuts span."""
        h = RULES.via / 2
        pitch = RULES.via + RULES.via_space
        span = RULES.via + pitch * (count - 1)
        for k in range(count):
            off = -span / 2 + h + k * pitch
            cx, cy = (x + off, y) if axis == "x" else (x, y + off)
            self.rect(f"Via{n}", cx - h, cy - h, cx + h, cy + h)
        return (span, RULES.via) if axis == "x" else (RULES.via, span)

    def via(self, n: int, x: float, y: float, lo_ext=(0.0, 0.0), hi_ext=(0.0, 0.0), count: int = 1, axis: str = "y"):
        """Via<n> centred at (x, y), `count` cuts along `axis` (every cut of a current path
        halves its resistance: one cut is about 9 ohm), with its metal pads (enclosure on all
        sides); *_ext widens the lower/upper pad in x / y (for endcap direction)."""
        w, hh = self.cuts(n, x, y, count, axis)
        e = RULES.via_enc
        for lname, ext in ((f"Metal{n}", lo_ext), (f"Metal{n + 1}", hi_ext)):
            self.rect(lname, x - w / 2 - e - ext[0], y - hh / 2 - e - ext[1], x + w / 2 + e + ext[0], y + hh / 2 + e + ext[1])

    def via_pads(self, n: int, x: float, y: float, lo: tuple, hi: tuple, count: int = 1):
        """Via<n> centred at (x, y), `count` cuts stacked in y, with explicit pad sizes (w, h) on
        Metal<n> and Metal<n+1>; a pad as narrow as a 0.20 track still gives the 0.05 endcap
        along the track."""
        self.cuts(n, x, y, count, "y")
        for lname, (w, hh) in ((f"Metal{n}", lo), (f"Metal{n + 1}", hi)):
            self.rect(lname, x - w / 2, y - hh / 2, x + w / 2, y + hh / 2)

    def pin(self, net: str, lname: str, x1, y1, x2, y2):
        """A pin: drawn shape, pin shape (datatype 2) and label (datatype 25), as the kit's cells."""
        b = self.rect(lname, x1, y1, x2, y2)
        self.rect(f"{lname}.pin", x1, y1, x2, y2)
        self.top.shapes(layer(self.ly, f"{lname}.text")).insert(db.DText(net, db.DTrans(b.center() - db.DPoint())))
        self.pins.setdefault(net, []).append((lname, b))
        return b

    # -- the template ---------------------------------------------------------
    def template(self, tap_strip: bool = True, tap_contacts: bool = True):
        """prBoundary, VCC/VEE rails, the substrate strip under VEE and the VB track.

        The strip's Activ stops STRIP_INSET short of the left/right edges: the HBT ring rule
        (npnG2.c) wants 0.20 of pSD around it, and pSD must end at the cell edge so that a
        neighbour's resistor EXTBlock keeps its 0.31 (EXTB.c). Abutted strips leave a 0.40 gap.
        """
        w, h = self.width, self.height
        r = tech.RAIL_WIDTH / 2
        self.rect("prBoundary", 0, 0, w, h)
        self.pin("VEE", "Metal1", 0, -r, w, r)
        self.pin("VCC", "Metal1", 0, h - r, w, h + r)
        if tap_strip:
            s = tech.TAP_STRIP / 2
            self.rect("Activ", STRIP_INSET, -s, w - STRIP_INSET, s)
            self.rect("pSD", 0, -s - 0.2, w, s + 0.2)
            c = RULES.cont / 2
            for k in (range(self.cols) if tap_contacts else ()):
                # one contact per column at the kit's stdcell offset, where Activ encloses it
                x = k * tech.COL + 0.24
                if STRIP_INSET + RULES.cont_activ_enc <= x - c and x + c <= w - STRIP_INSET - RULES.cont_activ_enc:
                    self.rect("Cont", x - c, -c, x + c, c)
        vb = tech.VB_WIDTH / 2
        self.pin("VB", "Metal3", 0, tech.VB_Y - vb, w, tech.VB_Y + vb)

    def save(self, path: Path) -> Path:
        """Write the GDS atomically (never leave a half-written file behind)."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".gds.tmp")
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.gds2_write_timestamps = False      # same cell, same bytes: extraction is keyed on them
        self.ly.write(str(tmp), opt)
        tmp.replace(path)
        return path
