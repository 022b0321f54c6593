"""cml2cmos_x1: CML (level 1) to full-swing CMOS of the kit's 1.2 V core, for a pad's input.

    A_P/A_N -> EF chains -> npn pair Q1/Q2 (level 2, tail 0.5 mA)
    Q1.C = n1: pmosHV diode M1 (VCC), mirrored by M2 into h;  Q2.C = n2: M3 diode, M4 into g
    g: nmos diode M5, mirrored by M6 pulling `out` down;  h: through the clamp nmosHV M7 pulling
    `out` up; M7's gate vg = VDD + VGS(MR3), a diode-connected nmosHV fed from a small mirror
    (QR3 -> MR1 -> MR2), so `out` cannot rise much above VDD (the 1.2 V devices' limit)
    out: keeper pmos MK (from outb) restores a full VDD level; INV1 (MN8/MP8) -> outb,
    INV2 (MN9/MP9) -> Z.
The npn part is the stack generator's (one row, channel), the MOS part hand-placed to its
right: pmosHV in one NWell on VCC (top), nmos and nmosHV in the substrate (bottom), the 1.2 V
pmos in their own NWell on VDD (right). Nets between devices run on Metal3 tracks reached by
Metal4 verticals to Metal5 tracks.
"""
from .. import design, devices, tech
from ..tech import COL, RULES, snap_up
from . import bjt, stack
from .canvas import Canvas
from .parts import chains
from .spec import CellSpec
from .stack import Hbt, Rvee

PAD = RULES.via + 2 * RULES.via_enc      # 0.29
TAIL = (1.0, 2.0)          # rppd of the pair's 0.5 mA tail (about 600 ohm)
IREF = (0.5, 1.875)        # rppd of the clamp-bias current source (as a chain's)

# device sizes: (kind, w, l, ng)
SIZES = {
    "M1": ("pmosHV", 80, 0.45, 16), "M2": ("pmosHV", 80, 0.45, 16),
    "M3": ("pmosHV", 80, 0.45, 16), "M4": ("pmosHV", 80, 0.45, 16),
    "MR1": ("pmosHV", 4, 0.45, 1), "MR2": ("pmosHV", 0.4, 0.45, 1),
    "MR3": ("nmosHV", 12, 0.45, 6), "M7": ("nmosHV", 2, 0.45, 1),   # MR3 wide: vg - VDD near Vth
    "M5": ("nmos", 2, 0.13, 1), "M6": ("nmos", 2, 0.13, 1),
    "MN8": ("nmos", 0.5, 0.13, 1), "MN9": ("nmos", 2, 0.13, 1),
    "MK": ("pmos", 0.3, 0.5, 1), "MP8": ("pmos", 1, 0.13, 1), "MP9": ("pmos", 4, 0.13, 2),
}

# vertical plan (um)
N_Y = 1.90                 # nmos Activ bottom: access pads 0.21 clear of the VB track
PHV_Y = 5.60               # pmosHV Activ bottom (5 um fingers up to 10.6)
TIE_HV = (11.10, 11.40)    # NWell tie (N+) of the VCC NWell: its NWell/TGO end 0.58 below the cell edge (TGO.e: 0.86 to a flipped neighbour's)
PLV_Y = 7.60               # 1.2 V pmos Activ bottom
TIE_LV = (10.70, 11.00)    # NWell tie of the VDD NWell; the VDD strap sits on it
TRACKS = [8.82, 9.24, 9.66, 10.08, 11.76]   # Metal3 tracks of the MOS part
LV_GAP = 3.50              # between 1.2 V devices: room for each one's Metal4 columns
GAP_NW = 1.90              # NWell of VCC to NWell of VDD (NW.b1: 1.80)


def circuit() -> stack.Circuit:
    return stack.Circuit(
        row=chains(["A"], 1) + [Hbt("Q1", 1, "n1", "a_p2", "et"), Hbt("Q2", 1, "n2", "a_n2", "et"),
                                Hbt("QT", 1, "et", "VB", "nt"), Rvee("RT", *TAIL, "nt"),
                                Hbt("QR3", 1, "pr", "VB", "nr"), Rvee("RR", *IREF, "nr")])


class _Mos:
    """Placing and wiring the MOS part. Each terminal offers an access: a span of x on a Metal2
    bar (drains, sources) or a poly bar (gates) at one height. `route` then gives every access
    its own Metal4 column (0.5 um from any column whose run overlaps its own), stacks
    Via2+Via3 there, and joins the columns of a net on a Metal5 track."""

    def __init__(self, cv: Canvas):
        self.cv = cv
        self.dev = {}
        self.acc = []            # [net, lo, hi, y, kind, x (chosen)]
        self.fixed = {}          # net -> [(x, y)] ready-made points (exits)

    def place(self, name, x, y):
        kind, w, l, ng = SIZES[name]
        p = devices.mos(self.cv.ly, self.cv.top, kind, name, w, l, ng, x, y)
        self.dev[name] = p
        return p

    def gate(self, name, net, side):
        """Poly bar over all gate fingers, above ("top") or below ("bottom") the Activ, extended
        0.3 um either side; the contact goes where the router puts the net's column."""
        g = self.dev[name].terminals["G"]
        x1, x2 = g[0].left - 0.30, g[-1].right + 0.30
        if side == "top":
            y1, y2 = g[0].top, g[0].top + 0.36
        else:
            y1, y2 = g[0].bottom - 0.36, g[0].bottom
        self.cv.rect("GatPoly", x1, y1, x2, y2)
        self.acc.append([net, x1 + 0.15, x2 - 0.15, (y1 + y2) / 2, "gate", 1 if side == "top" else -1])

    def drains(self, name, net, frac=0.5):
        """Odd strips joined on a Metal2 bar at `frac` of the Activ height: an access of `net`."""
        self._bar(self.dev[name].terminals["SD"][1::2], net, self._y(name, frac))

    def sources_access(self, name, net, frac=0.5):
        self._bar(self.dev[name].terminals["SD"][0::2], net, self._y(name, frac))

    def _y(self, name, frac):
        b = self.dev[name].terminals["SD"][0]
        return round(b.bottom + PAD / 2 + frac * max(0.0, b.height() - PAD), 3)

    def _bar(self, strips, net, y):
        for b in strips:          # Metal1 pad 0.29 x 0.40: a short strip alone is below M1.d
            self.cv.via_pads(1, b.center().x, y, (PAD, 0.40 if b.height() < 0.45 else PAD), (PAD, PAD))
        lo, hi = strips[0].center().x - 0.25, max(strips[-1].center().x + 0.25, strips[0].center().x + 0.85)
        self.cv.rect("Metal2", lo, y - PAD / 2, hi, y + PAD / 2)
        self.acc.append([net, lo + PAD / 2, hi - PAD / 2, y, "bar", None])

    def sources_to(self, name, y_to):
        """Even source/drain strips extended on Metal1 to height y_to (a rail or a strap)."""
        for b in self.dev[name].terminals["SD"][0::2]:
            self.cv.rect("Metal1", b.left, min(b.bottom, y_to), b.right, max(b.top, y_to))

    def point(self, net, x, y):
        """A point already on Metal3 (a channel track's end) that joins `net`."""
        self.fixed.setdefault(net, []).append((x, y))

    def route(self):
        cv = self.cv
        # 1. a Metal5 track per net (nothing else is on Metal5 here), packed by x span
        cand = [round(1.68 + 0.42 * k, 3) for k in range(25)]
        cand = [y for y in cand if y < cv.height - 0.8]
        nets = sorted({a[0] for a in self.acc} | set(self.fixed))
        span = {}
        for n in nets:
            lo = [a[1] for a in self.acc if a[0] == n] + [x for x, _ in self.fixed.get(n, [])]
            hi = [a[2] for a in self.acc if a[0] == n] + [x for x, _ in self.fixed.get(n, [])]
            span[n] = (min(lo) - PAD / 2, max(hi) + PAD / 2)
        used = {y: [] for y in cand}
        track = {}
        for n in sorted(nets, key=lambda n: span[n][0]):
            lo, hi = span[n]
            y = next((y for y in cand if all(hi + 0.3 < a or b + 0.3 < lo for a, b in used[y])), None)
            if y is None:
                raise stack.LayoutError(f"no Metal3 track left for {n}")
            used[y].append((lo, hi))
            track[n] = y
        # 2. a Metal4 column per access, clear (0.5 um) of every column whose run overlaps its own
        cols = [(x, min(y, track[n]), max(y, track[n])) for n, p in self.fixed.items() for x, y in p]
        def free(x, y1, y2):
            return all(abs(x - c) >= 0.5 or y2 + 0.4 < b1 or b2 + 0.4 < y1 for c, b1, b2 in cols)
        gdir = {}
        for a in self.acc:
            if a[4] == "gate":
                gdir[(a[0], a[1], a[2], a[3])] = a[5]
        for a in sorted(self.acc, key=lambda a: a[2] - a[1]):
            net, lo, hi, y, kind, _ = a
            y1, y2 = min(y, track[net]) - 0.25, max(y, track[net]) + 0.25
            y2 = max(y2, y1 + 0.8)
            xs = [round(snap_up(lo, 0.05) + k * 0.05, 3) for k in range(int((hi - lo) / 0.05) + 1)]
            xs = [x for x in xs if lo - 1e-9 <= x <= hi + 1e-9 and free(x, y1, y2)]
            if not xs:
                raise stack.LayoutError(f"no free Metal4 column for {net} between {lo:.2f} and {hi:.2f}")
            x = min(xs, key=lambda v: abs(v - (lo + hi) / 2))
            a[5] = x
            cols.append((x, y1, y2))
        # 3. draw
        for n in nets:
            xs = [a[5] for a in self.acc if a[0] == n] + [x for x, _ in self.fixed.get(n, [])]
            cv.rect("Metal5", min(xs) - PAD / 2, track[n] - 0.10, max(xs) + PAD / 2, track[n] + 0.10)
        for net, lo, hi, y, kind, x in self.acc:
            away = 0.0
            if kind == "gate":      # Metal1 pad 0.32 x 0.29 (M1.d), 0.215 clear of the strips' ends
                cv.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
                cv.rect("Metal1", x - 0.16, y - PAD / 2, x + 0.16, y + PAD / 2)
                cv.via_pads(1, x, y, (PAD, PAD), (PAD, PAD))
                away = gdir[(net, lo, hi, y)]
            self._column(x, y, track[net], away)
        for net, pts in self.fixed.items():
            for x, y in pts:
                cv.via_pads(3, x, y, (PAD, 0.20), (PAD, PAD))
                cv.rect("Metal4", x - PAD / 2, min(y, track[net]) - PAD / 2, x + PAD / 2, max(y, track[net]) + PAD / 2)
                cv.via_pads(4, x, track[net], (PAD, PAD), (PAD, 0.20))
        return track

    def _column(self, x, y, yt, away=0.0):
        """Via2+Via3 at (x, y), Metal4 to the track, Via4. `away` (+1 up, -1 down) grows the
        Metal2/Metal3 pads away from the device (a gate's), else they are centred."""
        cv = self.cv
        if away:
            yp = y + away * 0.105
            cv.via_pads(2, x, y, (PAD, PAD), (PAD, PAD))
            cv.rect("Metal2", x - PAD / 2, yp - 0.25, x + PAD / 2, yp + 0.25)
            cv.rect("Metal3", x - PAD / 2, yp - 0.25, x + PAD / 2, yp + 0.25)
            cv.via_pads(3, x, y, (PAD, PAD), (PAD, PAD))
        else:
            cv.via_pads(2, x, y, (PAD, PAD), (PAD, 0.50))
            cv.via_pads(3, x, y, (PAD, 0.50), (PAD, PAD))
        y1, y2 = min(y, yt) - PAD / 2, max(y, yt) + PAD / 2
        if y2 - y1 < 0.5:                       # Metal4 area >= 0.144 um2 (Mn.d)
            y2 = y1 + 0.5
        cv.rect("Metal4", x - PAD / 2, y1, x + PAD / 2, y2)
        cv.via_pads(4, x, yt, (PAD, PAD), (PAD, 0.20))


def draw(spec: CellSpec) -> Canvas:
    # width of the MOS part, placed from the row's end
    w_phv = sum(_span("M" + str(k)) + 0.9 for k in (1, 2, 3, 4)) + _span("MR1") + _span("MR2") + 5.0 + 2.0
    w_plv = _span("MK") + _span("MP8") + _span("MP9") + 2 * LV_GAP + 3.0
    extra = int(snap_up(1.6 + 0.62 + w_phv + 0.62 + GAP_NW + 0.31 + w_plv + 0.31 + 1.0, COL) / COL)
    circ = circuit()
    probe_x = stack._width(circ.row)[1] * COL
    x0 = probe_x + 1.6 + 0.62                   # first pmosHV Activ: NWell 1.21+ clear of the last TRANS
    exits = {"n1": x0 - 1.20, "n2": x0 - 0.70, "pr": x0 - 0.20}
    circ.extra_cols, circ.exits = extra, exits
    cv = stack.draw(spec, circ)
    m = _Mos(cv)
    tracks = dict(cv.tracks)

    # --- pmosHV block on VCC (top): MR1 MR2 M1 M2 M3 M4 ---------------------------------------
    x = x0
    for name in ("MR1", "MR2", "M1", "M2", "M3", "M4"):
        m.place(name, x, PHV_Y)
        x += _span(name) + (2.50 if name.startswith("MR") else 0.90)   # room for the small ones' columns
    xr_phv = x - 0.90
    for name in ("MR1", "MR2", "M1", "M2", "M3", "M4"):
        m.sources_to(name, cv.height)
        m.gate(name, {"MR1": "pr", "MR2": "pr", "M1": "n1", "M2": "n1", "M3": "n2", "M4": "n2"}[name], "bottom")
    for name, net in (("MR1", "pr"), ("MR2", "vg"), ("M1", "n1"), ("M2", "h"), ("M3", "n2"), ("M4", "g")):
        m.drains(name, net)
    nw_hv = (x0 - 0.62, PHV_Y - 0.62, xr_phv + 0.62, TIE_HV[1] + 0.62)
    cv.rect("NWell", *nw_hv)
    cv.rect("ThickGateOx", nw_hv[0], nw_hv[1], nw_hv[2], nw_hv[3])
    cv.rect("Activ", x0, TIE_HV[0], xr_phv, TIE_HV[1])
    _contacts_row(cv, x0, xr_phv, sum(TIE_HV) / 2)
    cv.rect("Metal1", x0, TIE_HV[0] - 0.02, xr_phv, cv.height)

    # --- nmosHV (MR3, M7) and nmos (M5, M6) in the substrate (bottom) ----------------------------
    xn = m.dev["M1"].x + 2.0                   # under M1/M2: the left end is crowded with columns
    x = xn
    for name in ("MR3", "M7"):
        m.place(name, x, N_Y)
        x += _span(name) + 3.0
    tgo_n = (xn - 0.30, N_Y - 0.52, x - 3.0 + 0.30, PHV_Y - 0.62)   # up to the pmosHV block's: one TGO
    cv.rect("ThickGateOx", *tgo_n)
    x = m.dev["M3"].x + 2.0
    for name in ("M5", "M6"):
        m.place(name, x, N_Y)
        x += _span(name) + 3.0
    for name, gnet in (("MR3", "vg"), ("M7", "vg"), ("M5", "g"), ("M6", "g")):
        m.gate(name, gnet, "top")
    for name in ("M5", "M6"):
        m.sources_to(name, 0.0)
    m.sources_access("MR3", "VDD", 0.2)
    m.drains("MR3", "vg", 0.8)
    m.sources_access("M7", "out", 0.2)
    m.drains("M7", "h", 0.8)
    m.drains("M5", "g")
    m.drains("M6", "out")

    # --- the 1.2 V part: pmos in an NWell on VDD (top), nmos below ----------------------------------
    xl = nw_hv[2] + GAP_NW + 0.31
    x = xl
    for name in ("MK", "MP8", "MP9"):
        m.place(name, x, PLV_Y)
        x += _span(name) + LV_GAP
    xr_plv = x - LV_GAP
    nw_lv = (xl - 0.31, PLV_Y - 0.62, xr_plv + 0.31, TIE_LV[1] + 0.31)
    cv.rect("NWell", *nw_lv)
    cv.rect("Activ", xl, TIE_LV[0], xr_plv, TIE_LV[1])
    _contacts_row(cv, xl, xr_plv, sum(TIE_LV) / 2)
    cv.rect("Metal1", xl, TIE_LV[0] - 0.02, xr_plv, TIE_LV[1] + 0.05)        # VDD strap
    for name in ("MK", "MP8", "MP9"):
        m.sources_to(name, TIE_LV[0])
    m.gate("MK", "outb", "bottom")
    m.gate("MP8", "out", "bottom")
    m.gate("MP9", "outb", "bottom")
    m.drains("MK", "out")
    m.drains("MP8", "outb")
    m.drains("MP9", "Z")
    x = xl + LV_GAP / 2                       # offset from the pmos above: columns do not stack up
    for name in ("MN8", "MN9"):
        m.place(name, x, N_Y)
        x += _span(name) + LV_GAP
    m.gate("MN8", "out", "top")
    m.gate("MN9", "outb", "top")
    for name in ("MN8", "MN9"):
        m.sources_to(name, 0.0)
    m.drains("MN8", "outb")
    m.drains("MN9", "Z")
    # VDD: the strap, MR3's source, and a pin
    xv = xr_plv + 0.6
    cv.rect("Metal1", xr_plv - 0.1, TIE_LV[0] - 0.02, xv + 0.145, TIE_LV[1] + 0.05)
    cv.via_pads(1, xv, sum(TIE_LV) / 2, (PAD, PAD), (PAD, 0.50))
    m.acc.append(["VDD", xv, xv + 0.5, sum(TIE_LV) / 2, "bar", None])

    # --- routing -----------------------------------------------------------------------------
    for net, xe in exits.items():
        m.point(net, xe, tracks[net])
    m.route()
    # Z: the output pin, a Metal2 column on the grid up from MN9's drain bar to MP9's
    zs = [(a[5], a[3]) for a in m.acc if a[0] == "Z"]
    xz = snap_up(max(x for x, _ in zs) + 0.72, COL)
    for x, y in zs:
        cv.rect("Metal2", min(x, xz) - PAD / 2, y - PAD / 2, max(x, xz) + PAD / 2, y + PAD / 2)
    cv.pin("Z", "Metal2", xz - PAD / 2, min(y for _, y in zs) - PAD / 2, xz + PAD / 2, max(y for _, y in zs) + PAD / 2)
    cv.pin("VDD", "Metal1", xl, TIE_LV[0] - 0.02, xr_plv, TIE_LV[1] + 0.05)
    return cv


def _span(name) -> float:
    kind, w, l, ng = SIZES[name]
    pitch = {"nmos": 0.38, "pmos": 0.38, "nmosHV": 0.38, "pmosHV": 0.38}[kind] + l
    return 0.30 + ng * pitch + 0.02


def _contacts_row(cv, x1, x2, y):
    c = RULES.cont / 2
    x = x1 + 0.15
    while x + 0.08 <= x2 - 0.07:
        cv.rect("Cont", x - c, y - c, x + c, y + c)
        x += 0.36


SPECS = [CellSpec(name="cml2cmos_x1", family="support", function="cml2cmos", drive=1, inputs=("A",),
                  outputs=(), cmos_outputs=("Z",), supplies=("VDD",), logic="A", tap="own", draw=draw)]
