"""The layout rules the project adds to the kit's (docs/spec.md section 5), checked on the drawn
cell: every via joining two conductors of a current path has layout.cuts_current_path cuts at
least, and every via between a signal pin and the HBT terminal it sits on has
1 + layout.pin_cuts_per_nx x Nx cuts at least (Nx of that HBT; the greatest when several).

The cell's conductors are the merged pieces of Metal1..Metal5 (device PCells included); a via
is the set of cuts (Via1..Via4) that join one piece below to one piece above, counted together.
Only vias holding a cut the cell draws itself are judged (a PCell's own cuts are the kit's).

Which vias carry a current path is read from the devices' terminals, not from net names: the
pin shapes of each device PCell say where its terminals are. Ends of a current path: the
collector and emitter of an npn13G2, each head of a resistor, each source/drain strip of a
MOSFET, and the supply rails (VCC, VEE and the cell's own supplies, e.g. VDD). Not ends: a
base, a gate, the VB track and the signal pins (a base or gate current, or what the next
cell's base draws, flows there). Taking a via away splits its net in two: the via is on a
current path when each side holds an end. A via in a loop leaves its net whole; it is on a
current path when the net holds two ends or more (the current divides over the loop; the bias
cell's VB track is such a loop). Contacts (Cont) to Activ and GatPoly are not vias of this
rule. A CMOS pin (an output a MOSFET drives, an input on MOSFET gates) meets no HBT, so has no
Nx: the pin rule does not apply to it; the vias of its net are judged as current paths like
any other.
"""
from dataclasses import dataclass, field

import klayout.db as db
import networkx as nx

from .. import spec, tech
from . import arrays, cuts
from ..cells import build as cbuild, get
from ..verdict import CannotJudge, need

CUTS_CURRENT_PATH = spec.get("layout.cuts_current_path")      # docs/spec.md section 5
PIN_CUTS_PER_NX = spec.get("layout.pin_cuts_per_nx")          # docs/spec.md section 5
# the via layers of cuts.CUTS (contacts to Activ and GatPoly are not vias of this rule)
VIAS = tuple((cut, lows[0], high) for cut, lows, high in cuts.CUTS if cut != "Cont")
METALS = tuple(dict.fromkeys(m for _, lo, hi in VIAS for m in (lo, hi)))
# device PCell -> {pin shape layer: terminal kinds in order of the shapes' y (bottom first)}
HBT = "npn13G2"
RESISTORS = ("rppd", "rsil", "rhigh")
MOSFETS = ("nmos", "pmos", "nmosHV", "pmosHV")


def pin_cuts_needed(nx: int) -> int:
    """Cuts on a signal pin at an HBT of nx fingers (docs/spec.md section 5)."""
    return 1 + PIN_CUTS_PER_NX * nx


def pin_need(hbts: list) -> tuple:
    """(cuts, terminal) a pin via needs when the HBT terminals `hbts` sit on its other side:
    the one of greatest Nx sets it (the most fingers want the most cuts)."""
    t = max(hbts, key=lambda t: t.nx)
    return pin_cuts_needed(t.nx), t


@dataclass(frozen=True)
class Terminal:
    device: str          # instance's cell name and position, for messages
    kind: str            # "C", "B", "E" (npn13G2), "R" (a resistor head), "SD", "T" (ptap)
    layer: str
    box: db.DBox
    nx: int = 0          # emitter fingers of an npn13G2

    @property
    def current(self) -> bool:
        return self.kind in ("C", "E", "R", "SD")


@dataclass
class Via:
    layer: str
    lower: tuple         # (metal, piece index)
    upper: tuple
    cuts: list = field(default_factory=list)     # DBox of each cut
    own: int = 0                                 # cuts drawn in the cell itself

    @property
    def box(self) -> db.DBox:
        b = db.DBox()
        for c in self.cuts:
            b += c
        return b

    def where(self) -> str:
        c = self.box.center()
        return f"{self.layer} at ({c.x:.3f}, {c.y:.3f})"


@dataclass
class Judged:
    via: Via
    rule: str            # "current path" or "pin <net>"
    need: int
    why: str

    @property
    def ok(self) -> bool:
        return len(self.via.cuts) >= self.need

    def text(self) -> str:
        return f"{self.via.where()}: {len(self.via.cuts)} cuts, {self.rule} needs {self.need} ({self.why})"


def _basename(cell: db.Cell) -> str:
    return cell.name.split("$")[0]


def _pin_boxes(ly: db.Layout, cell: db.Cell, lname: str, trans: db.DCplxTrans) -> list:
    li = ly.find_layer(tech.LAYERS[lname][0], 2)
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        if not it.shape().is_text():
            out.append(trans * it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return out


def _strips(ly: db.Layout, cell: db.Cell, trans: db.DCplxTrans) -> list:
    """A MOSFET PCell's source/drain strips: its own Metal1, merged. Not its pin shapes: the
    kit's 1.2 V pmos draws none, and the others one per terminal where a multi-finger device
    has a strip per finger edge (nmos ng=2: three strips, two pin shapes)."""
    li = ly.find_layer(*tech.LAYERS["Metal1"])
    if li is None:
        return []
    reg = db.Region(cell.begin_shapes_rec(li)).merged()
    return [trans * p.bbox().to_dtype(ly.dbu) for p in reg.each()]


def terminals(ly: db.Layout, top: db.Cell) -> list:
    """The terminals of the device PCells placed in `top`, from their own pin shapes."""
    out = []
    for inst in top.each_inst():
        c, t = inst.cell, inst.dcplx_trans
        kind = _basename(c)
        name = f"{kind} at ({t.disp.x:.2f}, {t.disp.y:.2f})"
        m1 = sorted(_pin_boxes(ly, c, "Metal1", t), key=lambda b: b.center().y)
        if kind == HBT:
            m2 = _pin_boxes(ly, c, "Metal2", t)
            if len(m1) != 2 or len(m2) != 1:
                raise CannotJudge(f"{top.name}: {name} has {len(m1)} Metal1 and {len(m2)} Metal2 pins, "
                                 "expected C and B on Metal1, E on Metal2")
            nx_ = arrays.emitters_in(ly, c)
            out += [Terminal(name, "B", "Metal1", m1[0], nx_), Terminal(name, "C", "Metal1", m1[1], nx_),
                    Terminal(name, "E", "Metal2", m2[0], nx_)]
        elif kind in RESISTORS:
            out += [Terminal(name, "R", "Metal1", b) for b in m1]
        elif kind in MOSFETS:
            out += [Terminal(name, "SD", "Metal1", b) for b in _strips(ly, c, t)]
        else:
            out += [Terminal(name, "T", "Metal1", b) for b in m1]
    return out


class Conductors:
    """Pieces of Metal1..Metal5 of a cell and the vias joining them."""

    def __init__(self, ly: db.Layout, top: db.Cell):
        self.ly, self.top = ly, top
        self.pieces = {m: cuts.pieces(ly, top, m) for m in METALS}
        self.vias = {}
        for cut, lo, hi in VIAS:
            li = ly.find_layer(*tech.LAYERS[cut])
            if li is None:
                continue
            own = {s.polygon.bbox() for s in top.shapes(li).each() if s.is_box() or s.is_polygon()}
            for c in db.Region(top.begin_shapes_rec(li)).each():
                a, b = self.piece_at(lo, c), self.piece_at(hi, c)
                if a is None or b is None:
                    continue                      # a cut landing on nothing: the kit's DRC says so
                v = self.vias.setdefault((a, b), Via(cut, a, b))
                v.cuts.append(c.bbox().to_dtype(ly.dbu))
                v.own += c.bbox() in own
        self.graph = nx.Graph()
        self.graph.add_nodes_from((m, i) for m in METALS for i in range(len(self.pieces[m])))
        self.graph.add_edges_from(self.vias)

    def piece_at(self, metal: str, poly: db.Polygon):
        hit = cuts.touching(self.pieces[metal], poly)
        return (metal, hit[0]) if hit else None

    def pieces_touching(self, metal: str, box: db.DBox) -> list:
        return [(metal, i) for i in cuts.touching(self.pieces[metal], db.Polygon(box.to_itype(self.ly.dbu)))]


def _ends(cond: Conductors, terms: list, supplies: list) -> dict:
    """{piece: set of current-path ends on it}: current terminals of devices and supply rails."""
    out = {}
    for t in terms:
        if t.current:
            for p in cond.pieces_touching(t.layer, t.box):
                out.setdefault(p, set()).add(f"{t.kind} of {t.device}")
    for net, lname, box in supplies:
        for p in cond.pieces_touching(lname, box):
            out.setdefault(p, set()).add(f"rail {net}")
    return out


def _read(ly: db.Layout, name: str, cond: Conductors | None) -> tuple:
    top = ly.cell(name)
    need(top is not None, f"no cell {name} in the layout")
    return top, cond or Conductors(ly, top)


def judge(ly: db.Layout, name: str, cond: Conductors | None = None) -> list:
    """Every own via of cell `name` that a rule of docs/spec.md section 5 applies to, judged."""
    cs = get(name)
    top, cond = _read(ly, name, cond)
    terms = terminals(ly, top)
    pins = cbuild.pin_shapes(ly, top)
    supplies = [(net, l, b) for net in ("VCC", "VEE", *cs.supplies) for l, b in pins.get(net, [])]
    ends = _ends(cond, terms, supplies)
    hbt_at = {}
    for t in terms:
        if t.kind in ("B", "C", "E"):
            for p in cond.pieces_touching(t.layer, t.box):
                hbt_at.setdefault(p, []).append(t)
    pin_pieces = {}
    for net in cs.signal_pins:
        if net in cs.cmos_outputs or net in cs.cmos_inputs:
            continue                              # on MOSFETs only: no Nx to count
        for lname, box in pins.get(net, []):
            for p in cond.pieces_touching(lname, box):
                pin_pieces.setdefault(p, set()).add(net)
    g = cond.graph
    bridges = {frozenset(e) for e in nx.bridges(g)}
    out = []
    for (a, b), v in sorted(cond.vias.items()):
        if not v.own:
            continue
        pin = [(p, q) for p, q in ((a, b), (b, a)) if pin_pieces.get(p) and hbt_at.get(q)]
        for p, q in pin:                          # a pin via: the pin's metal on one side, an HBT terminal on the other
            need_, t = pin_need(hbt_at[q])
            out.append(Judged(v, f"pin {'/'.join(sorted(pin_pieces[p]))}", need_,
                              f"1 + {PIN_CUTS_PER_NX} x Nx {t.nx} of {t.kind} of {t.device}"))
        if pin:
            continue
        end_a, end_b = _ends_either_side(g, a, b, frozenset((a, b)) in bridges, ends)
        if end_a and end_b:
            first = sorted(end_a)[0]
            out.append(Judged(v, "current path", CUTS_CURRENT_PATH,
                              f"joins {first} to {sorted(end_b - {first} or end_b)[0]}"))
    return out


def _ends_either_side(g: nx.Graph, a, b, bridge: bool, ends: dict) -> tuple:
    """The current-path ends on either side of the via joining pieces a and b. A bridge splits
    the net in two; a via in a loop has the whole net on both sides, so it counts when the net
    has two ends or more (the current divides over the loop), returned as two halves."""
    if bridge:
        g.remove_edge(a, b)
        sides = nx.node_connected_component(g, a), nx.node_connected_component(g, b)
        g.add_edge(a, b)
        return tuple(set().union(*(ends.get(p, set()) for p in side)) for side in sides)
    net = sorted(set().union(*(ends.get(p, set()) for p in nx.node_connected_component(g, a))))
    return (set(net[:1]), set(net[1:])) if len(net) > 1 else (set(), set())


def pins_without_cut(ly: db.Layout, name: str, cond: Conductors | None = None) -> list:
    """Signal pins (not CMOS pins) whose metal holds no HBT terminal and meets none through
    one own via: the pin rule cannot be judged on them, which is itself a problem."""
    cs = get(name)
    top, cond = _read(ly, name, cond)
    terms = [t for t in terminals(ly, top) if t.kind in ("B", "C", "E")]
    pins = cbuild.pin_shapes(ly, top)
    bad = []
    for net in cs.signal_pins:
        if net in cs.cmos_outputs or net in cs.cmos_inputs:
            continue
        pieces = {p for lname, box in pins.get(net, []) for p in cond.pieces_touching(lname, box)}
        near = set(pieces)
        for (a, b), v in cond.vias.items():
            if v.own and (a in pieces or b in pieces):
                near |= {a, b}
        if not any(p in near for t in terms for p in cond.pieces_touching(t.layer, t.box)):
            bad.append(net)
    return bad


def check(name: str, ly: db.Layout | None = None) -> list:
    """Problems (empty: the cell meets docs/spec.md section 5) of the built cell, or of `ly`."""
    ly = ly or cbuild.read(name)
    _, cond = _read(ly, name, None)
    probs = [j.text() for j in judge(ly, name, cond) if not j.ok]
    probs += [f"pin {net}: no HBT terminal on its metal or one via from it" for net in pins_without_cut(ly, name, cond)]
    return probs
