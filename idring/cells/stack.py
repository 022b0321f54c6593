"""Layout of a series-gated cell from its circuit: HBTs and tail resistors in one row,
collector loads above it, nets wired by the row idioms where they can be and through a
Metal3 channel where they cannot.

The circuit lists the row in placement order. Wiring, in order of preference:
  1. supplies: C on VCC rises on Metal1 to the rail; E on VEE drops to the rail; B on VB taps
     the VB track (Metal2 + Via2) in the HBT's right column;
  2. emitter straps: neighbouring HBTs with the same emitter net share a Metal2 strap in the
     emitter band, continued into the tail resistor that follows them;
  3. bridges: an HBT whose collector and/or base is the emitter net of the strap just left of
     it is reached in its left column (Via1 down to the strap);
  4. loads: a load sits above the first HBT whose collector it feeds, its head touching VCC,
     a Metal1 riser from the collector bar;
  5. channel: every net still in pieces gets a Metal3 track above the collectors; each piece
     reaches it with a Metal2 vertical (collector bar at x-0.48, emitter strap at x+0.48) or
     a Metal1 vertical (base, in a free side column).
Pins: inputs on the base of the first HBT they drive (left column, below the band); outputs
on the collector of the first HBT that drives them, or on an emitter follower's emitter
(right column, above the band).
"""
from dataclasses import dataclass, field

from .. import devices, tech
from ..tech import COL, RULES, snap_up
from . import bjt
from .canvas import Canvas

EXTB_SPACE = 0.31            # EXTB.c: a resistor's EXTBlock keeps 0.31 from any other pSD
RING_MARGIN = 0.49           # pSD of the first / last HBT to the cell edge
TRACK0 = 4.62                # lowest channel track (above the collector via pads)
RVEE_Y = 0.995               # body bottom of a tail resistor in the row
M1_WIDE_SPACE = 0.25         # M1.e: 0.22 next to a line wider than 0.30 (the VCC rail)
TAB = 0.40                   # Metal1 tab left of an above-row resistor's top head, for its access
PAD = RULES.via + 2 * RULES.via_enc     # 0.29: a via pad / vertical width
CUTS = bjt.CUTS                         # via cuts in a current path (bjt.py says why)
# a wide track: two slots, under the 0.39 um above which Metal3 wants 0.24 um of space (Mn.e)
WIDE_TRACK = 0.38
SUPPLIES = ("VCC", "VEE", "VB")


@dataclass(frozen=True)
class Hbt:
    name: str
    nx: int
    c: str
    b: str
    e: str


@dataclass(frozen=True)
class Rvee:
    """rppd in the row right after the HBT whose emitter it degenerates; bottom head on VEE."""
    name: str
    w: float
    l: float
    top: str


@dataclass(frozen=True)
class Load:
    """rppd above the row from VCC to `net`."""
    name: str
    w: float
    l: float
    net: str


@dataclass(frozen=True)
class Rmid:
    """rppd above HBT `above` (its centre dx to the right), between nets `top` and `bottom`;
    both heads reach the channel on Metal2 (the top head through a Metal1 tab to its left).
    With `riser`, the bottom head sits on `above`'s collector instead (a Metal1 riser, no via:
    the head of a resistor whose current must not cross a via, e.g. the bias cell's R2)."""
    name: str
    w: float
    l: float
    top: str
    bottom: str
    above: str
    dx: float = 0.0
    riser: bool = False


@dataclass
class Circuit:
    row: list
    loads: list = field(default_factory=list)
    rmids: list = field(default_factory=list)
    extra_cols: int = 0          # columns added right of the row for a hand-drawn part
    exits: dict = field(default_factory=dict)   # net -> x (um) where its channel track ends in that part


class LayoutError(RuntimeError):
    pass


class _Nets:
    """Union-find of the pieces of each net that are already joined by metal."""

    def __init__(self):
        self.parent = {}

    def find(self, k):
        self.parent.setdefault(k, k)
        while self.parent[k] != k:
            self.parent[k] = self.parent[self.parent[k]]
            k = self.parent[k]
        return k

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def _width(row) -> tuple:
    """x of every row item and the cell width in columns."""
    xs, x, prev = [], 0.0, None
    for it in row:
        if isinstance(it, Hbt):
            if prev is None:
                x = bjt.FIRST_X
            elif isinstance(prev[0], Hbt):
                p, px = prev
                x = snap_up(px + devices.npn_span(p.nx) + 2 * devices.NPN_RING_OUT - bjt.RING_SHARE, COL)
            else:
                r, rx = prev
                x = snap_up(rx + r.w + 0.20 + EXTB_SPACE + devices.NPN_PSD_OUT, COL)
        else:
            if prev is None or not isinstance(prev[0], Hbt):
                raise LayoutError(f"{it.name}: a tail resistor must follow its HBT")
            p, px = prev
            x = px + devices.npn_span(p.nx) + devices.NPN_PSD_OUT + EXTB_SPACE + 0.20
        xs.append(x)
        prev = (it, x)
    last, lx = prev
    if isinstance(last, Hbt):
        right = lx + devices.npn_span(last.nx) + devices.NPN_PSD_OUT + RING_MARGIN
    else:
        right = lx + last.w + 0.20 + EXTB_SPACE / 2
    return xs, int(round(snap_up(right, COL) / COL))


def circuit_of(spec) -> Circuit:
    """The row circuit a generated cell is drawn from (its definition's params["circuit"])."""
    if "circuit" not in spec.params:
        raise ValueError(f"{spec.name}: no row circuit to locate its devices")
    return spec.params["circuit"](spec.drive)


def row_spans(circ: Circuit) -> dict:
    """{row item name: (x, x of the next item or the cell's right edge)}: where each HBT and
    tail resistor of the row sits (fault builders locate a device's wiring by it)."""
    xs, cols = _width(circ.row)
    ends = xs[1:] + [cols * COL]
    return {it.name: (x, e) for it, x, e in zip(circ.row, xs, ends)}


def draw(spec, circ: Circuit) -> Canvas:
    xs, cols = _width(circ.row)
    cv = Canvas(spec.name, cols + circ.extra_cols)
    cv.template()
    nets = _Nets()
    placed, hbts = {}, []
    for it, x in zip(circ.row, xs):
        if isinstance(it, Hbt):
            p = devices.npn13g2(cv.ly, cv.top, it.name, it.nx, x, bjt.DEVICE_Y)
            placed[it.name] = (it, p)
            hbts.append(it)
        else:
            # Body from RVEE_Y: its pSD overlaps the tap strip's (a gap would be below pSD.b) and its
            # GatPoly clears the strip's Activ; the top head must land inside the emitter band.
            y = RVEE_Y
            head = y + it.l + 0.28
            if not (bjt.EMITTER_BAND[0] + PAD / 2 <= head <= bjt.EMITTER_BAND[1] - PAD / 2):
                raise LayoutError(f"{it.name}: l = {it.l} puts its head outside the emitter band")
            r = devices.rppd(cv.ly, cv.top, it.name, it.w, it.l, x, y)
            bot = r.terminals["PLUS"][1]
            cv.rect("Metal1", bot.left, 0, bot.right, bot.top)          # bottom head on VEE
            placed[it.name] = (it, r)
    used = {}                       # (hbt name, "L"/"R") -> what uses that column's Metal1

    def col(it, side):
        p = placed[it.name][1]
        return bjt.left_col(p) if side == "L" else bjt.right_col(p)

    # 1. supplies
    for it in hbts:
        p = placed[it.name][1]
        if it.c == "VCC":
            _, bar = p.terminals["C"]
            cv.rect("Metal1", bar.left, bar.bottom, bar.right, cv.height)
        if it.e == "VEE":
            bjt.emitter_to_vee(cv, p)
        if it.b == "VB":
            bjt.vb_tap(cv, p, col(it, "R"))
            used[(it.name, "R")] = "VB"
        for t, n in (("C", it.c), ("B", it.b), ("E", it.e)):
            if n == "VEE" and t != "E":
                raise LayoutError(f"{it.name}.{t} on {n} is not a supported connection")
        if it.e == "VCC":
            raise LayoutError(f"{it.name}: an emitter may not sit on VCC")

    # 2. emitter straps (with the tail resistor that follows), 3. bridges
    row = circ.row
    k = 0
    while k < len(row):
        it = row[k]
        if not isinstance(it, Hbt) or it.e in ("VCC", "VEE"):
            k += 1
            continue
        j = k
        while j + 1 < len(row) and isinstance(row[j + 1], Hbt) and row[j + 1].e == it.e:
            j += 1
        group = row[k:j + 1]
        for g in group:
            nets.join((g.name, "E"), (it.name, "E"))
        x1 = placed[it.name][1].terminals["E"][1].left
        x2 = placed[row[j].name][1].terminals["E"][1].right
        nxt = row[j + 1] if j + 1 < len(row) else None
        if isinstance(nxt, Rvee) and nxt.top == it.e:
            top = placed[nxt.name][1].terminals["MINUS"][1]
            x2 = max(x2, top.right)
            n = bjt.cuts_along(top.width())           # the head's Metal1 pad spans the head
            cv.via(1, top.center().x, top.center().y, count=n, axis="x",
                   lo_ext=(top.width() / 2 - PAD / 2 - (n - 1) * bjt.VIA_PITCH / 2, 0))
            nets.join((nxt.name, "T"), (it.name, "E"))
        elif isinstance(nxt, Hbt) and it.e in (nxt.c, nxt.b):
            q = placed[nxt.name][1]
            xl = bjt.left_col(q)
            x2 = max(x2, xl + PAD / 2)
            if nxt.c == it.e and nxt.b == it.e:
                bjt.diode_connect(cv, q, xl)
                nets.join((nxt.name, "C"), (it.name, "E"))
                nets.join((nxt.name, "B"), (it.name, "E"))
            elif nxt.c == it.e:
                bjt.collector_from_col(cv, q, xl)
                nets.join((nxt.name, "C"), (it.name, "E"))
            else:
                bjt.base_from_col(cv, q, xl)
                nets.join((nxt.name, "B"), (it.name, "E"))
            used[(nxt.name, "L")] = "bridge"
        if len(group) > 1 or x2 > placed[row[j].name][1].terminals["E"][1].right:
            bjt.emitter_strap(cv, x1, x2)
        if it.e == "VB":                  # an emitter follower driving the VB track (bias cell)
            bjt.band_to_vb(cv, placed[it.name][1], col(it, "R"))
        k = j + 1

    # cascodes: a base on VCC rises on Metal1 in a free side column to the rail
    for it in hbts:
        if it.b == "VCC":
            p = placed[it.name][1]
            side = next((sd for sd in ("L", "R") if (it.name, sd) not in used), None)
            if side is None:
                raise LayoutError(f"{it.name}: no free column for its base on VCC")
            x = col(it, side)
            bar = p.terminals["B"][1]
            cv.rect("Metal1", min(bar.left, x - PAD / 2), bar.bottom, max(bar.right, x + PAD / 2), bar.top)
            cv.rect("Metal1", x - PAD / 2, bar.bottom, x + PAD / 2, cv.height)
            used[(it.name, side)] = "base on VCC"

    # 4. loads above their collectors
    spans = []
    for ld in circ.loads:
        owner = next((h for h in hbts if h.c == ld.net), None)
        if owner is None:
            raise LayoutError(f"load {ld.name}: no collector on {ld.net}")
        p = placed[owner.name][1]
        xc = p.x + devices.npn_span(owner.nx) / 2
        y = cv.height - tech.RAIL_WIDTH / 2 - 0.43 - ld.l
        if y - 0.61 < p.bbox.top + EXTB_SPACE:
            raise LayoutError(f"load {ld.name}: l = {ld.l} too long above the row")
        r = devices.rppd(cv.ly, cv.top, ld.name, ld.w, ld.l, xc - ld.w / 2, y)
        lo, hi = xc - ld.w / 2 - 0.2, xc + ld.w / 2 + 0.2
        for a, b, other in spans:
            if lo < b + EXTB_SPACE and a < hi + EXTB_SPACE:
                raise LayoutError(f"loads {ld.name} and {other} overlap")
        spans.append((lo, hi, ld.name))
        bjt.collector_up(cv, p, r.terminals["PLUS"][1])
        m = r.terminals["MINUS"][1]
        cv.rect("Metal1", m.left, m.bottom, m.right, cv.height)
        nets.join((ld.name, "L"), (owner.name, "C"))
        placed[ld.name] = (ld, r)
    rmid_access = []                 # (net, access) of resistor heads above the row
    for rm in circ.rmids:
        p = placed[rm.above][1]
        xc = p.x + devices.npn_span(p.params["Nx"]) / 2 + rm.dx
        y = cv.height - tech.RAIL_WIDTH / 2 - M1_WIDE_SPACE - 0.43 - rm.l   # head tab is a wide line
        if y - 0.61 < p.bbox.top + EXTB_SPACE:
            raise LayoutError(f"{rm.name}: l = {rm.l} too long above the row")
        r = devices.rppd(cv.ly, cv.top, rm.name, rm.w, rm.l, xc - rm.w / 2, y)
        lo, hi = xc - rm.w / 2 - 0.2, xc + rm.w / 2 + 0.2
        for a, b, other in spans:
            if lo < b + EXTB_SPACE and a < hi + EXTB_SPACE:
                raise LayoutError(f"{rm.name} and {other} overlap")
        spans.append((lo, hi, rm.name))
        bot, top = r.terminals["PLUS"][1], r.terminals["MINUS"][1]
        if rm.riser:
            owner = placed[rm.above][0]
            if owner.c != rm.bottom:
                raise LayoutError(f"{rm.name}: its riser's net {rm.bottom} is not {rm.above}'s collector")
            bjt.collector_up(cv, p, bot)
            nets.join((rm.name, "B"), (owner.name, "C"))
            xt = top.right + TAB     # the tab to the right: the collector's channel access rises at x - 0.48
            cv.rect("Metal1", top.left, top.bottom, xt + PAD / 2, top.top)
        else:
            cv.via(1, bot.center().x, bot.center().y)
            rmid_access.append((rm.bottom, ("Metal2", bot.center().x, bot.center().y)))
            xt = top.left - TAB
            cv.rect("Metal1", xt - PAD / 2, top.bottom, top.right, top.top)
        cv.via(1, xt, top.center().y)
        rmid_access.append((rm.top, ("Metal2", xt, top.center().y)))
        placed[rm.name] = (rm, r)
    for it in hbts:
        if it.c == "VCC":
            bar = placed[it.name][1].terminals["C"][1]
            if any(a < bar.right and bar.left < b for a, b, _ in spans):
                raise LayoutError(f"{it.name}: its VCC riser runs into a load")

    # pins
    for x in spec.inputs:
        for pol in "PN":
            net = f"{x}_{pol}"
            it = next((h for h in hbts if h.b == net), None)
            if it is None:
                raise LayoutError(f"input {net} drives no base")
            bjt.input_pin(cv, net, placed[it.name][1], col(it, "L"))
    for z in spec.outputs:
        for pol in "PN":
            net = f"{z}_{pol}"
            it = next((h for h in hbts if h.c == net), None)
            term = "C"
            if it is None:                       # an emitter-follower output (ECL)
                it, term = next((h for h in hbts if h.e == net), None), "E"
            if it is None:
                raise LayoutError(f"output {net} is neither a collector nor an emitter")
            if (it.name, "R") in used:
                raise LayoutError(f"{it.name}: right column taken by {used[(it.name, 'R')]}")
            if term == "C":
                bjt.output_pin(cv, net, placed[it.name][1], col(it, "R"))
            else:
                bjt.band_pin(cv, net, placed[it.name][1], col(it, "R"))
            used[(it.name, "R")] = "output"

    # 5. channel
    pieces = {}
    for it in hbts:
        for t, n in (("C", it.c), ("B", it.b), ("E", it.e)):
            if n not in SUPPLIES:
                pieces.setdefault(n, {}).setdefault(nets.find((it.name, t)), []).append((it, t))
    extra = {}
    for n, a in rmid_access:
        extra.setdefault(n, []).append(a)
    for n, x in circ.exits.items():      # a track continued into the hand-drawn part
        extra.setdefault(n, []).append(("Metal3", x, None))
    routes = []
    for n in sorted(set(pieces) | set(extra)):
        groups = pieces.get(n, {})
        if len(groups) + len(extra.get(n, [])) < 2:
            continue
        acc = [_access(cv, placed, used, terms) for terms in groups.values()] + extra.get(n, [])
        routes.append((n, acc))
    heads = [placed[r.name][1].terminals["PLUS"][1].bottom for r in list(circ.loads) + list(circ.rmids)]
    y_max = min(heads or [cv.height - 1.0]) - 0.45
    cv.tracks = _channel(cv, routes, y_max)
    cv.placed = placed
    cv.row_right = _width(circ.row)[1] * COL
    return cv


def _access(cv, placed, used, terms):
    """One access to the channel for a piece of a net: (layer, x, y_from). A collector is
    reached through CUTS Via1 cuts along its bar, a base through a Metal1 column."""
    kinds = {t: it for it, t in reversed(terms)}
    if "C" in kinds:
        it = kinds["C"]
        p = placed[it.name][1]
        bar = p.terminals["C"][1]
        x = p.x - 0.48
        bjt.bar_cuts(cv, bar, x)
        return ("Metal2", x, bar.center().y)
    if "E" in kinds:
        it = kinds["E"]
        p = placed[it.name][1]
        return ("Metal2", p.x + 0.48, bjt.EMITTER_BAND[1] - 0.2)
    it = kinds["B"]
    p = placed[it.name][1]
    for side, x in (("L", bjt.left_col(p)), ("R", bjt.right_col(p))):
        if (it.name, side) not in used:
            used[(it.name, side)] = "base access"
            bar = p.terminals["B"][1]
            cv.rect("Metal1", min(bar.left, x - PAD / 2), bar.bottom, max(bar.right, x + PAD / 2), bar.top)
            return ("Metal1", x, bar.bottom)
    raise LayoutError(f"{it.name}: no free column for its base")


def _assign(routes, n_tracks, wide):
    """Left-edge assignment of track slots: {net: first slot}, a wide net taking two slots,
    or None when the channel is full."""
    slots = [[] for _ in range(n_tracks)]
    first = {}
    for n, acc in sorted(routes, key=lambda r: min(a[1] for a in r[1])):
        x1 = min(a[1] for a in acc) - PAD / 2
        x2 = max(a[1] for a in acc) + PAD / 2
        h = 2 if n in wide else 1
        for k in range(n_tracks - h + 1):
            if all(all(x2 + 0.3 < a or b + 0.3 < x1 for a, b in slots[k + j]) for j in range(h)):
                for j in range(h):
                    slots[k + j].append((x1, x2))
                first[n] = k
                break
        else:
            return None
    return first


def _channel(cv, routes, y_max):
    """Track assignment on Metal3, then the verticals and vias. A net gets a wide track (two
    slots, WIDE_TRACK tall: half a narrow track's resistance, and CUTS Via2 cuts side by side at
    every vertical) where the channel has room; where it has not, the shortest nets go back to
    one narrow slot first (the resistance of a track grows with its length)."""
    n_tracks = int((y_max - TRACK0) / tech.TRACK) + 1
    span = {n: max(a[1] for a in acc) - min(a[1] for a in acc) for n, acc in routes}
    wide = {n for n, _ in routes}
    first = _assign(routes, n_tracks, wide)
    for n in sorted(wide, key=lambda n: (span[n], n)):
        if first is not None:
            break
        wide.discard(n)
        first = _assign(routes, n_tracks, wide)
    if first is None:
        raise LayoutError("channel full: no track for every net (raise the cell or reorder the row)")
    tracks = {}
    for n, acc in routes:
        x1 = min(a[1] for a in acc) - PAD / 2
        x2 = max(a[1] for a in acc) + PAD / 2
        k, w = first[n], n in wide
        cuts = CUTS if w else 1
        y = TRACK0 + (k + 0.5 * w) * tech.TRACK
        hw = (WIDE_TRACK if w else RULES.mx_width) / 2
        reach = (cuts - 1) * bjt.VIA_PITCH / 2          # the outer cuts' offset from the column
        tracks[n] = y
        cv.rect("Metal3", x1 - reach, y - hw, x2 + reach, y + hw)
        for lname, x, y0 in acc:
            if lname == "Metal3":
                continue
            if lname == "Metal2":
                cv.rect("Metal2", x - PAD / 2, min(y0, y) - PAD / 2, x + PAD / 2, max(y0, y) + PAD / 2)
            else:                # a base's Metal1 column: Via1 cuts up the column, a Metal2 pad >= 0.144 um2
                cv.rect("Metal1", x - PAD / 2, y0, x + PAD / 2, y + reach + PAD / 2)
                cv.via_pads(1, x, y, (PAD, 2 * reach + PAD), (PAD, max(2 * reach + PAD, 0.50)), count=cuts)
            # Via2 cuts across the column, side by side (stacked they would need a track over
            # 0.39 um tall, which wants 0.24 um to its neighbours, rule Mn.e)
            cv.cuts(2, x, y, cuts, "x")
            cv.rect("Metal2", x - reach - PAD / 2, y - PAD / 2, x + reach + PAD / 2, y + PAD / 2)
    return tracks
