"""Trace a placed test structure from its GDS alone and compare it with the intended netlist.

Why it exists: the router's own proof (z3) reads the router's shapes, so a fault between what the
router meant and what reached the GDS (a via the layout forgot, a mirrored row drawn the wrong
way, a pin label off its metal) would pass it. This check shares no code with the router, the
placer, the layout or idring.tech: it reads only the GDS and the CDL, keeps its own small layer
table, and builds its own connectivity graph with networkx. Every intended net must be one
connected component, and no component may hold two intended nets.

Model: the metals Metal1..TopMetal1 (drawing and pin datatypes merged) flattened over the whole
layout, one graph node per merged polygon (polygons that touch, even only at a corner, are one:
KLayout's default merge); one node per via polygon, joined to every polygon of the metal below
and above that it overlaps (by area, not by touching an edge). Metal1 is the floor: contacts and
devices are not modelled, so nets that join only through devices are not traced, as expected.

Terminals: a library cell's labels (datatype 25 on a metal's layer number), moved by the
instance's transformation and named `<instance>.<pin>` (instance name = GDS property 1), and the
top cell's own labels that name a port of the top .SUBCKT, named `port:<NAME>`. A label belongs
to the polygon of its metal that contains its point.

Instance bookkeeping, kept simple: a CDL instance with no GDS instance of that name is reported;
a GDS instance with no CDL line is reported if its cell carries labels, unless the cell is
physical only (PHYSICAL_ONLY: cml_fill, which has no devices and so needs no CDL line). Every pin
of every CDL instance and every port of the top .SUBCKT must be found as a label: one without a
label is reported (a GDS with no labels traces nothing, so it fails), and so is a label naming
no pin of the cell's .SUBCKT.

Verdict: at most trace.max_open nets in more than one piece and at most trace.max_merged pieces
holding two nets (docs/spec.md section 7), and nothing reported missing. A GDS or CDL that is
missing, unreadable or garbled (a .SUBCKT left open, a line that is no element or directive),
or that lacks the cell to trace, raises CannotJudge (idring.verdict): no verdict, never a pass.
"""
from collections import defaultdict
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import klayout.db as db
import networkx as nx

from .. import spec
from ..verdict import CannotJudge, need

# (GDS layer number) of each metal; the kit's datatypes: 0 drawing, 2 pin, 25 text
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
VIAS = {"Via1": (19, "Metal1", "Metal2"), "Via2": (29, "Metal2", "Metal3"), "Via3": (49, "Metal3", "Metal4"),
        "Via4": (66, "Metal4", "Metal5"), "TopVia1": (125, "Metal5", "TopMetal1")}
DRAWING, PIN, TEXT = 0, 2, 25
NAME_KEY = 1                          # GDS property key holding an instance's name
PHYSICAL_ONLY = ("cml_fill",)         # cells that may sit in the GDS with no CDL line
MAX_OPEN = spec.get("trace.max_open")           # docs/spec.md section 7
MAX_MERGED = spec.get("trace.max_merged")


@dataclass
class TraceReport:
    ok: bool
    nets: dict = field(default_factory=dict)      # net -> components its located terminals fall in
    open: list = field(default_factory=list)      # [(net, [[terminals of one component], ...])]
    merged: list = field(default_factory=list)    # [(net_a, net_b, terminal of a, terminal of b)]
    missing: list = field(default_factory=list)   # labels on no metal, instance mismatches
    graph_nodes: int = 0
    graph_edges: int = 0

    def text(self) -> str:
        head = (f"trace: {'ok' if self.ok else 'FAIL'}, {len(self.nets)} nets, {len(self.open)} open, "
                f"{len(self.merged)} merged, {len(self.missing)} missing "
                f"(graph {self.graph_nodes} nodes, {self.graph_edges} edges)")
        lines = [head]
        for net, comps in self.open:
            lines.append(f"  open {net}: {len(comps)} parts: " + " | ".join(_short(c) for c in comps))
        for a, b, ta, tb in self.merged:
            lines.append(f"  merged {a} + {b}: {ta} and {tb} are joined")
        lines += [f"  missing {m}" for m in self.missing]
        return "\n".join(lines)


def _short(names, most=6):
    more = f", ... (+{len(names) - most})" if len(names) > most else ""
    return ", ".join(names[:most]) + more


# ---- the intended netlist ----------------------------------------------------------------------

@dataclass
class Subckt:
    name: str
    pins: list
    instances: list = field(default_factory=list)   # [(instance name, [nets], cell name)]


def _logical_lines(text: str):
    """CDL lines with comments dropped and `+` continuations joined to the line they continue."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def read_cdl(path) -> dict:
    """{subckt name: Subckt}, in file order. Instance lines are `X<inst> nets... cell [k=v ...]`.
    CannotJudge when the file is missing or not text, holds no .SUBCKT, leaves one open, closes
    one never opened, or has a line that is neither an element (a letter first) nor a directive."""
    path = Path(path)
    need(path.exists(), f"{path}: no CDL")
    try:
        text = path.read_text()
    except UnicodeDecodeError as e:
        raise CannotJudge(f"{path}: not a text CDL ({e})") from None
    subckts, cur = {}, None
    for line in _logical_lines(text):
        tok = [t for t in line.split() if "=" not in t and t != "/"]   # parameters and `/` carry no nets
        if not tok:
            continue
        key = tok[0].upper()
        if key == ".SUBCKT":
            need(cur is None, f"{path}: {line[:40]!r} opens a .SUBCKT inside {cur.name if cur else ''} (no .ENDS)")
            need(len(tok) >= 2, f"{path}: a .SUBCKT line without a name: {line!r}")
            cur = subckts[tok[1]] = Subckt(tok[1], tok[2:])
        elif key == ".ENDS":
            need(cur is not None, f"{path}: .ENDS with no .SUBCKT open: {line!r}")
            cur = None
        elif key.startswith("."):
            continue                                 # other directives (.GLOBAL, .PARAM) carry no nets
        else:
            need(key[0].isalpha() and cur is not None,
                 f"{path}: unparsed line {line[:60]!r} ({'outside any .SUBCKT' if cur is None else 'no element'})")
            if key.startswith("X"):
                need(len(tok) >= 2, f"{path}: instance line without a cell: {line!r}")
                cur.instances.append((tok[0][1:], tok[1:-1], tok[-1]))
    need(cur is None, f"{path}: .SUBCKT {cur.name if cur else ''} has no .ENDS (a cut-off file?)")
    need(subckts, f"{path}: no .SUBCKT")
    return subckts


# ---- the layout's graph ------------------------------------------------------------------------

class _Index:
    """One metal's merged polygons, cut into trapezoids (rectangles on a Manhattan layout) and kept
    in a KLayout shape tree with their polygon's number as a property, so a via or a label point
    finds its polygons by a box query instead of a scan."""

    def __init__(self, region: db.Region):
        self.layout = db.Layout()                   # owns the shapes: it must live as long as they do
        self.shapes = self.layout.create_cell("index").shapes(self.layout.layer(0, 0))
        self.count = 0
        for i, poly in enumerate(region.each()):
            pieces = [poly] if poly.is_box() else poly.decompose_trapezoids()
            for piece in pieces:
                if piece.is_box():
                    self.shapes.insert(db.BoxWithProperties(piece.bbox(), {0: i}))
                else:
                    self.shapes.insert(db.PolygonWithProperties(db.Polygon(piece), {0: i}))
            self.count = i + 1

    def overlapping(self, via: db.Polygon) -> set:
        box, hits = via.bbox(), set()
        for s in self.shapes.each_overlapping(box):
            if s.is_box() and via.is_box():
                if s.box.overlaps(box):                  # shared area, not a shared edge
                    hits.add(s.property(0))
            elif not (db.Region(s.polygon) & db.Region(via)).is_empty():
                hits.add(s.property(0))
        return hits

    def containing(self, p: db.Point):
        for s in self.shapes.each_touching(db.Box(p, p)):
            if (s.box.contains(p) if s.is_box() else s.polygon.inside(p)):
                return s.property(0)
        return None


def _region(ly: db.Layout, top: db.Cell, layer: int, datatypes) -> db.Region:
    reg = db.Region()
    for dt in datatypes:
        li = ly.find_layer(layer, dt)
        if li is not None:
            reg += db.Region(top.begin_shapes_rec(li))
    return reg.merged()


def _graph(ly: db.Layout, top: db.Cell):
    """(graph, {metal: _Index}): nodes (metal, i) per merged polygon and (via, i) per via polygon."""
    idx = {m: _Index(_region(ly, top, n, (DRAWING, PIN))) for m, n in METALS.items()}
    g = nx.Graph()
    for m, ix in idx.items():
        g.add_nodes_from((m, i) for i in range(ix.count))
    for v, (n, below, above) in VIAS.items():
        for j, via in enumerate(_region(ly, top, n, (DRAWING,)).each()):
            g.add_node((v, j))
            for m in (below, above):
                g.add_edges_from(((v, j), (m, i)) for i in idx[m].overlapping(via))
    return g, idx


def _labels(ly: db.Layout, top: db.Cell):
    """[(instance or None for the top cell, metal, text, point)] for every label in the layout,
    its point moved into the top cell's coordinates (mirrored rows included)."""
    out = []
    for m, n in METALS.items():
        li = ly.find_layer(n, TEXT)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                path = it.path()
                t = s.text
                out.append((path[0].inst() if path else None, m, t.string, it.trans() * db.Point(t.x, t.y)))
            it.next()
    return out


# ---- the check ---------------------------------------------------------------------------------

def _where(ly, p):
    return f"({p.x * ly.dbu:.3f}, {p.y * ly.dbu:.3f})"


def _terminals(ly: db.Layout, cell: db.Cell, subckts: dict, want: Subckt):
    """([(terminal name, net, metal, point)], [problem]): the labels that stand for an intended
    net, and every mismatch between the GDS's instances and the CDL's."""
    missing, labels = [], _labels(ly, cell)
    labelled = {inst.cell.name for inst, *_ in labels if inst is not None}

    def counts(cname):                              # a cell whose absence from the CDL matters
        return cname in labelled and not cname.startswith(PHYSICAL_ONLY)

    gds_inst = {}
    for inst in cell.each_inst():
        name = inst.property(NAME_KEY)
        if name is None:
            if counts(inst.cell.name):
                missing.append(f"instance of {inst.cell.name} at {_where(ly, inst.trans.disp)} has no name "
                               f"(property {NAME_KEY})")
            continue
        if str(name) in gds_inst:
            missing.append(f"{name}: two GDS instances carry this name")
        gds_inst[str(name)] = inst
    cdl_inst = {name: (nets, cname) for name, nets, cname in want.instances}
    for name, (nets, cname) in cdl_inst.items():
        if name not in gds_inst:
            missing.append(f"X{name} ({cname}): in the CDL, no GDS instance named {name}")

    pin_net = {}                                    # instance -> (CDL cell, {pin: net})
    for name, inst in gds_inst.items():
        if name not in cdl_inst:
            if counts(inst.cell.name):
                missing.append(f"{name} ({inst.cell.name}): in the GDS, no CDL line")
            continue
        nets, cname = cdl_inst[name]
        sub = subckts.get(cname)
        if cname != inst.cell.name:
            missing.append(f"{name}: CDL cell {cname}, GDS cell {inst.cell.name}")
        if sub is None:
            missing.append(f"X{name}: no .SUBCKT {cname} in the CDL")
        elif len(sub.pins) != len(nets):
            missing.append(f"X{name}: {len(nets)} nets for the {len(sub.pins)} pins of {cname}")
        else:
            pin_net[name] = (cname, dict(zip(sub.pins, nets)))

    terms = []
    for inst, m, text, p in labels:
        if inst is None:                            # the top cell's own label: a port, or nothing
            if text in want.pins:
                terms.append((f"port:{text}", text, m, p))
            continue
        name = inst.property(NAME_KEY)
        if name is None or str(name) not in pin_net:
            continue                                # no CDL line: reported above, or exempt
        cname, pins = pin_net[str(name)]
        if text not in pins:
            missing.append(f"{name}.{text}: label names no pin of .SUBCKT {cname}")
        else:
            terms.append((f"{name}.{text}", pins[text], m, p))

    # every pin of every instance and every port of the top, found as a label
    found = {t[0] for t in terms}
    for name, (cname, pins) in sorted(pin_net.items()):
        missing += [f"{name}.{pin} ({cname}, net {net}): no label for this pin" for pin, net in pins.items()
                    if f"{name}.{pin}" not in found]
    missing += [f"port:{pin}: no label for this port of the top .SUBCKT" for pin in want.pins
                if f"port:{pin}" not in found]
    return terms, missing


def verdict(opened: int, merged_pieces: int, missing: list) -> bool:
    """Nets in more than one piece and pieces holding two nets within their limits, nothing missing."""
    return opened <= MAX_OPEN and merged_pieces <= MAX_MERGED and not missing


def check(gds: Path, cdl: Path, top: str | None = None) -> TraceReport:
    """Trace `top` (default: the GDS's one top cell, else the CDL's last .SUBCKT) in `gds` against
    the same-named .SUBCKT of `cdl`."""
    need(Path(gds).exists(), f"{gds}: no GDS")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:                       # KLayout's reader: not a GDS, cut off
        raise CannotJudge(f"{gds}: unreadable GDS ({str(e).splitlines()[0]})") from None
    subckts = read_cdl(cdl)
    if top is None:
        tops = ly.top_cells()
        top = tops[0].name if len(tops) == 1 else list(subckts)[-1]
    cell = ly.cell(top)
    need(cell is not None, f"{gds}: no cell {top!r} to trace")
    need(top in subckts, f"{cdl}: no .SUBCKT {top}")
    terms, missing = _terminals(ly, cell, subckts, subckts[top])

    g, idx = _graph(ly, cell)
    comp_of = {}
    for k, comp in enumerate(nx.connected_components(g)):
        for node in comp:
            comp_of[node] = k

    # each terminal's component; per net the components, per component the nets
    by_net = defaultdict(lambda: defaultdict(list))      # net -> comp -> [terminal names]
    by_comp = defaultdict(dict)                          # comp -> net -> least terminal name
    nets = {}
    for tname, net, m, p in terms:
        nets.setdefault(net, 0)
        i = idx[m].containing(p)
        if i is None:
            missing.append(f"{tname}: label at {_where(ly, p)} lies on no {m} polygon")
            continue
        k = comp_of[(m, i)]
        if tname not in by_net[net][k]:
            by_net[net][k].append(tname)
        by_comp[k][net] = min(by_comp[k].get(net, tname), tname)   # the same example every run
    opened = []
    for net in sorted(by_net):
        comps = by_net[net]
        nets[net] = len(comps)
        if len(comps) > 1:
            opened.append((net, sorted((sorted(c) for c in comps.values()), key=lambda c: (-len(c), c))))
    merged = sorted((a, b, here[a], here[b]) for here in by_comp.values() for a, b in combinations(sorted(here), 2))
    pieces = sum(1 for here in by_comp.values() if len(here) > 1)
    return TraceReport(ok=verdict(len(opened), pieces, missing), nets=dict(sorted(nets.items())), open=opened,
                       merged=merged, missing=missing, graph_nodes=g.number_of_nodes(),
                       graph_edges=g.number_of_edges())
