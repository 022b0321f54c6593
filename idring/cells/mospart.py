"""The hand-placed MOS part of a cell whose npn row comes from the stack generator (cml2cmos_x1,
cmos2cml_x1): kit MOS PCells placed by the cell, each terminal offered as an access, every net
routed on its own Metal5 track through Metal4 columns; and the 1.2 V pmos NWell on VDD with its
tie. Geometry code only; the devices and where they sit are the cells'."""
from .. import devices
from ..tech import COL, RULES, snap_up
from . import stack
from .canvas import Canvas

PAD = RULES.via + 2 * RULES.via_enc      # 0.29

# vertical plan of a 1.2 V part on the template (um)
N_Y = 1.90                 # nmos Activ bottom: access pads 0.21 clear of the VB track
PLV_Y = 7.60               # 1.2 V pmos Activ bottom
TIE_LV = (10.70, 11.00)    # NWell tie of the VDD NWell; the VDD strap sits on it
LV_GAP = 3.50              # between 1.2 V devices: room for each one's Metal4 columns


class MosPart:
    """Placing and wiring the MOS part. Each terminal offers an access: a span of x on a Metal2
    bar (drains, sources) or a poly bar (gates) at one height. `route` then gives every access
    its own Metal4 column (0.5 um from any column whose run overlaps its own), stacks
    Via2+Via3 there, and joins the columns of a net on a Metal5 track.

    `cuts`: the cuts of every via on a drain or source's way to its track (Via1 on each strip,
    Via2/Via3 at the bar, Via4 at the track), stacked along the column; with 2 (docs/spec.md 5,
    layout.cuts_current_path) the bars and pads are 0.70 tall and the Metal5 tracks twice
    as far apart. A gate's column carries no current and keeps one cut."""

    def __init__(self, cv: Canvas, sizes: dict, cuts: int = 1):
        self.cv = cv
        self.sizes = sizes       # name -> (kind, w, l, ng)
        self.cuts = cuts
        self.h = PAD if cuts == 1 else PAD + (cuts - 1) * (RULES.via + RULES.via_space)
        self.dev = {}
        self.acc = []            # [net, lo, hi, y, kind, x (chosen)]
        self.fixed = {}          # net -> [(x, y)] ready-made points (exits)
        self.floor = {}          # net -> lowest height of its Metal5 track (short columns)

    def place(self, name, x, y):
        kind, w, l, ng = self.sizes[name]
        p = devices.mos(self.cv.ly, self.cv.top, kind, name, w, l, ng, x, y)
        self.dev[name] = p
        return p

    def gate(self, name, net, side, reach=0.0):
        """Poly bar over all gate fingers, above ("top") or below ("bottom") the Activ, extended
        0.3 um either side (and `reach` more to the right: room for the gate's column beside a
        narrow device's drain and source columns); the contact goes where the router puts the
        net's column."""
        g = self.dev[name].terminals["G"]
        x1, x2 = g[0].left - 0.30, g[-1].right + 0.30 + reach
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
        return round(b.bottom + self.h / 2 + frac * max(0.0, b.height() - self.h), 3)

    def _bar(self, strips, net, y):
        h = self.h
        for b in strips:          # Metal1 pad 0.29 x 0.40: a short strip alone is below M1.d
            if self.cuts == 1:
                self.cv.via_pads(1, b.center().x, y, (PAD, 0.40 if b.height() < 0.45 else PAD), (PAD, PAD))
            else:
                self.cv.via_pads(1, b.center().x, y, (PAD, h), (PAD, h), count=self.cuts)
        lo, hi = strips[0].center().x - 0.25, max(strips[-1].center().x + 0.25, strips[0].center().x + 0.85)
        self.cv.rect("Metal2", lo, y - h / 2, hi, y + h / 2)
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
        step = 0.42 if self.cuts == 1 else 0.84      # a 2-cut Via4's Metal5 pad clears the next track
        cand = [round(1.68 + step * k, 3) for k in range(25)]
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
            y = next((y for y in cand if y >= self.floor.get(n, 0.0)
                      and all(hi + 0.3 < a or b + 0.3 < lo for a, b in used[y])), None)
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
            self._column(x, y, track[net], away, 1 if kind == "gate" else self.cuts)
        for net, pts in self.fixed.items():
            for x, y in pts:
                cv.via_pads(3, x, y, (PAD, 0.20), (PAD, PAD))
                cv.rect("Metal4", x - PAD / 2, min(y, track[net]) - PAD / 2, x + PAD / 2, max(y, track[net]) + PAD / 2)
                cv.via_pads(4, x, track[net], (PAD, PAD), (PAD, 0.20))
        return track

    def _column(self, x, y, yt, away=0.0, n=1):
        """Via2+Via3 at (x, y), Metal4 to the track, Via4; `n` cuts each. `away` (+1 up, -1 down)
        grows the Metal2/Metal3 pads away from the device (a gate's), else they are centred."""
        cv = self.cv
        if n > 1:
            h = PAD + (n - 1) * (RULES.via + RULES.via_space)
            cv.via_pads(2, x, y, (PAD, h), (PAD, h), count=n)
            cv.via_pads(3, x, y, (PAD, h), (PAD, h), count=n)
            cv.rect("Metal4", x - PAD / 2, min(y, yt) - h / 2, x + PAD / 2, max(y, yt) + h / 2)
            cv.via_pads(4, x, yt, (PAD, h), (PAD, h), count=n)
            return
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


def pin_column(cv: Canvas, m: "MosPart", net: str) -> None:
    """A single-ended CMOS pin after routing: a Metal2 column on the grid 0.72 um right of the
    net's rightmost access, joined to each access at its height, the pin over the column."""
    acc = [(a[5], a[3]) for a in m.acc if a[0] == net]
    xp = snap_up(max(x for x, _ in acc) + 0.72, COL)
    for x, y in acc:
        cv.rect("Metal2", min(x, xp) - PAD / 2, y - PAD / 2, max(x, xp) + PAD / 2, y + PAD / 2)
    cv.pin(net, "Metal2", xp - PAD / 2, min(y for _, y in acc) - PAD / 2, xp + PAD / 2, max(y for _, y in acc) + PAD / 2)


def span(size) -> float:
    """Width of a device of `size` (kind, w, l, ng) from its first Activ edge to its last."""
    kind, w, l, ng = size
    pitch = {"nmos": 0.38, "pmos": 0.38, "nmosHV": 0.38, "pmosHV": 0.38}[kind] + l
    return 0.30 + ng * pitch + 0.02


def contacts_row(cv, x1, x2, y):
    """A row of contacts along a tie's Activ from x1 to x2 at height y."""
    c = RULES.cont / 2
    x = x1 + 0.15
    while x + 0.08 <= x2 - 0.07:
        cv.rect("Cont", x - c, y - c, x + c, y + c)
        x += 0.36


def lv_well(cv: Canvas, xl: float, xr: float) -> tuple:
    """The NWell of 1.2 V pmos whose Activ runs from xl to xr (bottom PLV_Y), its N+ tie and the
    VDD strap on it (Metal1). Returns the NWell box."""
    nw = (xl - 0.31, PLV_Y - 0.62, xr + 0.31, TIE_LV[1] + 0.31)
    cv.rect("NWell", *nw)
    cv.rect("Activ", xl, TIE_LV[0], xr, TIE_LV[1])
    contacts_row(cv, xl, xr, sum(TIE_LV) / 2)
    cv.rect("Metal1", xl, TIE_LV[0] - 0.02, xr, TIE_LV[1] + 0.05)        # VDD strap
    return nw
