"""The differential router: every P/N pair routed together, VB joined between rows, the rails
joined row to row.

Over the cells Metal4 (vertical, on the 0.48 um pin columns) and Metal5 (horizontal, on the
0.42 um tracks) are free (only cml2cmos_x1 uses them, and a case may not hold it yet). A pair
is one trunk per wire on two adjacent Metal5 tracks (edge gap PAIR_SPACING), both trunks over
the same span, from the net's leftmost to its rightmost pin column, so P and N run side by
side over their whole trunk; every pin rises on its own column: Via2 onto the Metal2 pin, a
Metal3 pad where the cell leaves room (pin_access), Via3, a Metal4 stub up or down to the
pair's farther track, Via4 onto its own. Both wires of a pin's stub reach the same far track,
so P and N have the same drawn length wherever the pins of a pair sit at one height (all
cells: their _P and _N pins are mirror images); LENGTH_TOLERANCE bounds what remains.

Which tracks: CP-SAT (fixed seed, one worker, deterministic limit), minimising stub length,
with no two trunks on one track overlapping (Metal5 space) and no two stubs of different nets
overlapping on one column (Metal4 space), and the pair constraint (adjacent tracks, shared far
track). The proof (proof.py) checks the routes as written, whatever the model asked for.

VB: one Metal4 strap on a free column over the first bias cell, a Via3 onto every row's VB
track. Rails: VEE rails (y = 0, 2H, ...) extended on Metal1 into the left margin and joined
by a Metal2 strap; VCC rails (H, 3H, ...) into the right margin, likewise.
"""
from dataclasses import dataclass, field

import klayout.db as db
from ortools.sat.python import cp_model

from .. import spec, tech
from ..cells import build as cbuild
from . import layout, solver
from .case import Case
from .geometry import OBSTACLE, SPACING, Pair, Rect, Routes, Wire
from .placer import MARGIN_COLS, Placement

NM = round(1 / tech.DBU)        # database units per um: the kit's GDS unit is 1 nm


def _nm(um: float) -> int:
    return round(um * NM)


# the template and the kit's rules (tech.py), in nm
COL, TRK, H = _nm(tech.COL), _nm(tech.TRACK), _nm(tech.CELL_HEIGHT)
W = _nm(tech.RULES.mx_width)    # wire width, Metal2..5 minimum
CUT, CUT_SPACE = _nm(tech.RULES.via), _nm(tech.RULES.via_space)
ENDCAP = _nm(tech.RULES.via_enc)  # metal past a cut along the wire (kit Vn.c1); across it 0.005 (Vn.c)
PAIR_SPACING = _nm(spec.get("place.pair_spacing"))          # edge to edge (docs/spec.md 7) ...
assert PAIR_SPACING == TRK - W, "docs/spec.md's pair spacing is not the template's adjacent tracks"
LENGTH_TOLERANCE = _nm(spec.get("place.length_tolerance"))  # |L(P) - L(N)|
MIN_LEN = 720                   # a 0.20 wide piece of Metal2..5 needs 0.72 um (area 0.144 um^2, Mn.d)
PAD = (W, MIN_LEN)              # the Metal3 pad at a pin: 0.20 x 0.72
DETERMINISTIC_TIME = 20.0
STRAP_W = _nm(2.0)              # rail straps, Metal2


class Unroutable(RuntimeError):
    pass


@dataclass
class PinAccess:
    net: str
    inst: str
    pin: str                    # cell pin (A_P)
    x: int                      # column centre, nm
    via_y: int                  # Via2/Via3 centre, nm
    pad: tuple                  # Metal3 pad box
    terminal: tuple             # the pin's Metal2 box (structure coordinates)


@dataclass
class Result:
    routes: Routes
    labels: list                # (text, layer, x, y)
    status: str = ""
    objective: float = 0.0
    bound: float = 0.0
    seconds: float = 0.0
    tracks: dict = field(default_factory=dict)   # wire net -> Metal5 track index


def _box_nm(b) -> db.Box:
    return db.Box(*(_nm(v) for v in b))


def _flat(ly: db.Layout, lname: str) -> db.Region:
    return db.Region(ly.top_cell().begin_shapes_rec(tech.layer(ly, lname)))


def _pin_boxes(p: Placement) -> dict:
    """{(inst, pin): [(layer, Box nm)]} every pin shape of every placed cell, in structure nm."""
    infos = {c: cbuild.info(c) for c in sorted({s.cell for s in p.slots})}
    out = {}
    for s in p.slots:
        t = layout.row_trans(s.row, s.x * tech.COL).to_itype(tech.DBU)
        for pin, shapes in infos[s.cell]["pins"].items():
            out[(s.inst, pin)] = [(sh["layer"], _box_nm(sh["box"]).transformed(t)) for sh in shapes]
    return out


def _pads(cx: int, vy: int, flipped: bool):
    """Metal3 pads (0.72 x 0.20, the area rule at the minimum width) that hold a cut at
    (cx, vy..vy+CUT) with the end-cap enclosure along them: upright along the pin column first,
    from the cut at its lower end (a flipped cell: its upper end), then across it."""
    offsets = range(ENDCAP, PAD[1] - ENDCAP - CUT + 1, 10)
    for o in (offsets if not flipped else reversed(offsets)):
        yield db.Box(cx - PAD[0] // 2, vy - o, cx + PAD[0] // 2, vy - o + PAD[1])
    for o in offsets:
        yield db.Box(cx - CUT // 2 - o, vy + CUT // 2 - PAD[0] // 2, cx - CUT // 2 - o + PAD[1], vy + CUT // 2 + PAD[0] // 2)


def pin_access(busy: dict, net: str, inst: str, pin: str, box: db.Box, flipped: bool) -> PinAccess:
    """Where a pin can take a Via2 + Metal3 pad + Via3: the first spot from the cell's own
    lower end (a flipped cell: its upper end) with the kit's spacings to every Metal3, Via2 and
    Via3 already there (`busy`: the cells' and the pads placed before, which this one joins)."""
    cx = box.center().x
    lo, hi = box.bottom + ENDCAP, box.top - ENDCAP - CUT
    ys = range(lo, hi + 1, 5)
    for vy in (reversed(ys) if flipped else ys):
        cut = db.Box(cx - CUT // 2, vy, cx + CUT // 2, vy + CUT)
        near = db.Region(cut.enlarged(CUT_SPACE - 1, CUT_SPACE - 1))
        if not (busy["Via2"].interacting(near).is_empty() and busy["Via3"].interacting(near).is_empty()):
            continue
        for pad in _pads(cx, vy, flipped):
            if busy["Metal3"].interacting(db.Region(pad.enlarged(SPACING["Metal3"] - 1, SPACING["Metal3"] - 1))).is_empty():
                busy["Metal3"].insert(pad)
                busy["Via2"].insert(cut)
                busy["Via3"].insert(cut)
                return PinAccess(net, inst, pin, cx, vy + CUT // 2, (pad.left, pad.bottom, pad.right, pad.top),
                                 (box.left, box.bottom, box.right, box.top))
    raise Unroutable(f"{inst}.{pin}: no room for a Via2/Metal3 pad/Via3 on its pin {box}")


def _cut(net, lname, x, y) -> Rect:
    return Rect(net, lname, x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)


def route(case: Case, p: Placement, ly: db.Layout, deterministic_time: float = DETERMINISTIC_TIME) -> Result:
    busy = {lname: _flat(ly, lname) for lname in ("Metal3", "Via2", "Via3")}
    for lname in ("Metal4", "Metal5", "Via3", "Via4"):
        if not _flat(ly, lname).is_empty():
            raise Unroutable(f"{case.name}: a placed cell uses {lname}, which the router owns")
    boxes = _pin_boxes(p)
    slot = {s.inst: s for s in p.slots}
    nets = [(n.name, [(t.inst, t.pin) for t in n.terminals], n.port) for n in case.nets]
    rows = p.rows
    t_lo, t_hi = 1, rows * tech.CELL_TRACKS - 1     # usable Metal5 tracks

    # --- pin access and the model --------------------------------------------------------
    acc = {}                                        # wire net -> [PinAccess]
    for name, terms, _ in nets:
        for s in ("P", "N"):
            acc[f"{name}_{s}"] = []
            for inst, base in terms:
                (_, box), = [b for b in boxes[(inst, f"{base}_{s}")] if b[0] == "Metal2"]
                acc[f"{name}_{s}"].append(pin_access(busy, f"{name}_{s}", inst, f"{base}_{s}", box,
                                                     bool(slot[inst].row % 2)))
    m = cp_model.CpModel()
    span = {}
    for name, _, _ in nets:
        xs = [a.x for s in "PN" for a in acc[f"{name}_{s}"]]
        span[name] = (min(xs) - CUT // 2 - ENDCAP, max(xs) + CUT // 2 + ENDCAP)
    track, lo_y, hi_y = {}, {}, {}
    rects = []
    big = rows * H + 2 * NM
    for name, _, _ in nets:
        x1, x2 = span[name]
        xi = m.NewFixedSizeIntervalVar(x1 - SPACING["Metal5"] // 2, x2 - x1 + SPACING["Metal5"], f"x_{name}")
        # the pair constraint: P and N on adjacent tracks b and b + 1, sharing their far track
        b = m.NewIntVar(t_lo, t_hi - 1, f"b_{name}")
        o = m.NewBoolVar(f"o_{name}")            # 0: P on b, N on b + 1; 1: the other way
        track[f"{name}_P"], track[f"{name}_N"] = b + o, b + 1 - o
        rects.append((xi, m.NewFixedSizeIntervalVar(b, 2, f"y_{name}")))
        far = {f"{name}_{s}": (b, b + 1) for s in "PN"}
        for wn, (ta, tb) in far.items():
            for k, a in enumerate(acc[wn]):
                lo, hi = m.NewIntVar(-big, big, f"lo_{wn}_{k}"), m.NewIntVar(-big, big, f"hi_{wn}_{k}")
                m.AddMinEquality(lo, [a.via_y - CUT // 2 - ENDCAP, ta * TRK - CUT // 2 - ENDCAP])
                hi0 = m.NewIntVar(-big, big, f"hi0_{wn}_{k}")
                m.AddMaxEquality(hi0, [a.via_y + CUT // 2 + ENDCAP, tb * TRK + CUT // 2 + ENDCAP])
                m.AddMaxEquality(hi, [hi0, lo + MIN_LEN])
                lo_y[wn, k], hi_y[wn, k] = lo, hi
    m.AddNoOverlap2D([r[0] for r in rects], [r[1] for r in rects])
    # stubs of different nets on one column keep the Metal4 space
    by_col = {}
    for (wn, k) in lo_y:
        by_col.setdefault(acc[wn][k].x, []).append((wn, k))
    for col_x, items in by_col.items():
        for i in range(len(items)):
            for j in range(i + 1, len(items)):
                (wa, ka), (wb, kb) = items[i], items[j]
                if wa == wb:
                    continue
                below = m.NewBoolVar(f"below_{wa}_{ka}_{wb}_{kb}")
                m.Add(hi_y[wa, ka] + SPACING["Metal4"] <= lo_y[wb, kb]).OnlyEnforceIf(below)
                m.Add(hi_y[wb, kb] + SPACING["Metal4"] <= lo_y[wa, ka]).OnlyEnforceIf(below.Not())
    m.Minimize(sum(hi_y[k] - lo_y[k] for k in lo_y))
    try:
        s, status, dt = solver.solve(m, deterministic_time, f"{case.name}: track assignment")
    except solver.NoSolution as e:
        raise Unroutable(str(e)) from None

    # --- shapes ----------------------------------------------------------------------------
    R = Routes()
    labels = []
    tracks = {wn: s.Value(t) for wn, t in track.items()}
    for name, terms, port in nets:
        x1, x2 = span[name]
        for sfx in "PN":
            wn = f"{name}_{sfx}"
            R.nets.append(wn)
            y = tracks[wn] * TRK
            R.shapes.append(Rect(wn, "Metal5", x1, y - W // 2, x2, y + W // 2))
            R.wires.append(Wire(wn, "Metal5", x1 + ENDCAP + CUT // 2, y, x2 - ENDCAP - CUT // 2, y))
            for k, a in enumerate(acc[wn]):
                lo, hi = s.Value(lo_y[wn, k]), s.Value(hi_y[wn, k])
                R.shapes += [_cut(wn, "Via2", a.x, a.via_y), Rect(wn, "Metal3", *a.pad), _cut(wn, "Via3", a.x, a.via_y),
                             Rect(wn, "Metal4", a.x - W // 2, lo, a.x + W // 2, hi), _cut(wn, "Via4", a.x, y)]
                R.wires.append(Wire(wn, "Metal4", a.x, lo + ENDCAP + CUT // 2, a.x, hi - ENDCAP - CUT // 2))
                R.terminals.append(Rect(wn, "Metal2", *a.terminal))
            if port:
                labels.append((f"{name}_{sfx}", "Metal5", (x1 + x2) // 2, y))
        # what the pair must be, whether or not the router honoured it (the proof checks it)
        R.pairs.append(Pair(name, f"{name}_P", f"{name}_N", "Metal5", PAIR_SPACING, W, LENGTH_TOLERANCE))
    _vb(case, p, boxes, R)
    _rails(p, boxes, R, labels)
    R.obstacles = obstacles(ly, R)
    return Result(R, labels, status, s.ObjectiveValue() / NM, s.BestObjectiveBound() / NM, dt, tracks)


def _vb(case: Case, p: Placement, boxes: dict, R: Routes) -> None:
    """One Metal4 strap over the first bias cell, on a column no pin of any row uses, with a
    Via3 onto each row's VB track."""
    bias = sorted((s for s in p.slots if s.cell == "cml_bias"), key=lambda s: s.x)[0]
    pin_cols = {b.center().x for (inst, pin), shapes in boxes.items() if pin not in ("VB", "VCC", "VEE")
                for _, b in shapes}
    centre = (2 * bias.x + bias.width) * COL // 2
    cols = sorted(range((bias.x + 1) * COL, (bias.x + bias.width) * COL, COL), key=lambda c: (abs(c - centre), c))
    free = [c for c in cols if all(abs(c - pc) >= COL for pc in pin_cols)]
    if not free:
        raise Unroutable(f"{case.name}: no free column over {bias.inst} for the VB strap")
    cx = free[0]
    ys = []
    for r in range(p.rows):
        under = [s for s in p.slots if s.row == r and s.x * COL <= cx < (s.x + s.width) * COL]
        (_, vb), = boxes[(under[0].inst, "VB")]
        y = vb.center().y
        ys.append(y)
        R.shapes.append(_cut("VB", "Via3", cx, y))
        R.terminals.append(Rect("VB", "Metal3", vb.left, vb.bottom, vb.right, vb.top))
    R.nets.append("VB")
    if len(ys) > 1:
        lo, hi = min(ys) - CUT // 2 - ENDCAP, max(ys) + CUT // 2 + ENDCAP
        R.shapes.append(Rect("VB", "Metal4", cx - W // 2, lo, cx + W // 2, hi))
        R.wires.append(Wire("VB", "Metal4", cx, min(ys), cx, max(ys)))
    else:   # one row: the cut alone joins nothing, a short Metal4 landing keeps the area rule
        y = ys[0]
        R.shapes.append(Rect("VB", "Metal4", cx - W // 2, y - MIN_LEN // 2, cx + W // 2, y + MIN_LEN // 2))


def _rails(p: Placement, boxes: dict, R: Routes, labels: list) -> None:
    """VEE rails into the left margin, VCC rails into the right one, each set joined by a
    Metal2 strap with Via1 arrays; the port labels VEE/VCC on the extensions."""
    x_in_l = MARGIN_COLS * COL                      # where the rows begin
    x_in_r = (p.width - MARGIN_COLS) * COL
    half = tech.RAIL_WIDTH * NM / 2
    for net, side in (("VEE", "l"), ("VCC", "r")):
        ys = [k * H for k in range(p.rows + 1) if (k % 2 == 0) == (net == "VEE")]
        sx1 = COL // 2 if side == "l" else x_in_r + COL
        sx2 = sx1 + STRAP_W
        for y in ys:
            r = (y // H) - (1 if y // H == p.rows else 0)          # a row this rail belongs to
            end = p.row_of(r)[0 if side == "l" else -1]               # the row's end cell
            (_, tb), = [b for b in boxes[(end.inst, net)] if b[0] == "Metal1"]
            ext = (COL // 4, x_in_l) if side == "l" else (x_in_r, p.width * COL - COL // 4)
            R.shapes.append(Rect(net, "Metal1", ext[0], int(y - half), ext[1], int(y + half)))
            R.terminals.append(Rect(net, "Metal1", tb.left, tb.bottom, tb.right, tb.top))
            if len(ys) > 1:
                for cx in range(sx1 + 100 + CUT // 2, sx2 - 100 - CUT // 2 + 1, CUT + CUT_SPACE):
                    for cy in (y - (CUT + CUT_SPACE) // 2, y + (CUT + CUT_SPACE) // 2):
                        R.shapes.append(_cut(net, "Via1", cx, cy))
        if len(ys) > 1:
            R.shapes.append(Rect(net, "Metal2", sx1, int(min(ys) - half), sx2, int(max(ys) + half)))
            R.wires.append(Wire(net, "Metal2", (sx1 + sx2) // 2, min(ys), (sx1 + sx2) // 2, max(ys)))
        labels.append((net, "Metal1", (ext[0] + ext[1]) // 2, ys[0]))
        R.nets.append(net)


def obstacles(ly: db.Layout, R: Routes, reach: int = 1000) -> list:
    """The cells' own shapes within `reach` nm of a route shape on the same layer. A shape
    whose piece of metal holds a terminal takes that terminal's net (the routes may touch it,
    other nets keep their space); any other is OBSTACLE, a net of its own."""
    out = set()
    for lname in sorted({r.layer for r in R.shapes}):
        near = db.Region([db.Box(r.x1, r.y1, r.x2, r.y2) for r in R.shapes if r.layer == lname]).sized(reach)
        terms = [t for t in R.terminals if t.layer == lname]
        cell_shapes = _flat(ly, lname)
        for piece in cell_shapes.merged().interacting(near).each():
            pr = db.Region(piece)
            nets = sorted({t.net for t in terms if not pr.interacting(db.Region(db.Box(t.x1, t.y1, t.x2, t.y2))).is_empty()})
            net = nets[0] if len(nets) == 1 else (OBSTACLE if not nets else "<short " + "/".join(nets) + ">")
            for tr in ([piece] if piece.is_box() else piece.decompose_trapezoids()):
                b = tr.bbox()
                if not near.interacting(db.Region(b)).is_empty():
                    out.add(Rect(net, lname, b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r.layer, r.x1, r.y1, r.x2, r.y2, r.net))
