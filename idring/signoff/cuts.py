"""Cuts that are the only connection between two pieces of a node: the conductor pieces of a
cell (merged polygons per layer, sub-cells included) are the vertices of a graph, every cut
(Cont, Via1..Via4) an edge to the pieces below and above it; a cut whose edge is a bridge and
has no parallel twin splits its node in two when it is missing. Only cuts the cell draws
itself count (a device PCell's own contacts are the kit's)."""
import klayout.db as db
import networkx as nx

from .. import tech

CUTS = (("Cont", ("Activ", "GatPoly"), "Metal1"), ("Via1", ("Metal1",), "Metal2"),
        ("Via2", ("Metal2",), "Metal3"), ("Via3", ("Metal3",), "Metal4"), ("Via4", ("Metal4",), "Metal5"))


def pieces(ly: db.Layout, top: db.Cell, layer: str) -> list:
    """The merged polygons of `layer` in `top` and everything below it."""
    li = ly.find_layer(*tech.LAYERS[layer])
    return [] if li is None else list(db.Region(top.begin_shapes_rec(li)).merged().each())


def touching(pieces_: list, poly: db.Polygon) -> list:
    """Indices of the pieces that share area with `poly`."""
    r = db.Region(poly)
    return [i for i, p in enumerate(pieces_) if p.bbox().overlaps(poly.bbox()) and not (db.Region(p) & r).is_empty()]


def single_cuts(ly: db.Layout, cell: str) -> list:
    """[(cut layer, DBox)] of the cuts drawn in `cell` itself that alone join two pieces."""
    top = ly.cell(cell)
    by_layer = {}
    g = nx.MultiGraph()
    own = []
    for cut, lows, high in CUTS:
        for lname in (*lows, high):
            if lname not in by_layer:
                by_layer[lname] = pieces(ly, top, lname)
                g.add_nodes_from((lname, i) for i in range(len(by_layer[lname])))
        li = ly.find_layer(*tech.LAYERS[cut])
        if li is None:
            continue
        mine = {s.polygon.bbox() for s in top.shapes(li).each() if s.is_box() or s.is_polygon()}
        for c in db.Region(top.begin_shapes_rec(li)).each():
            ends = [[(lname, i) for lname in names for i in touching(by_layer[lname], c)]
                    for names in (lows, (high,))]
            key = (cut, c.bbox())
            for a in ends[0]:
                for b in ends[1]:
                    g.add_edge(a, b, key=key)
            if c.bbox() in mine:
                own.append((key, ends))
    simple = nx.Graph()
    for a, b in g.edges():
        simple.add_edge(a, b, n=simple[a][b]["n"] + 1 if simple.has_edge(a, b) else 1)
    bridges = {frozenset(e) for e in nx.bridges(simple) if simple.edges[e]["n"] == 1}
    out = []
    for (cut, box), (lo, hi) in own:
        if len(lo) == 1 and len(hi) == 1 and frozenset((lo[0], hi[0])) in bridges:
            out.append((cut, box.to_dtype(ly.dbu)))
    return sorted(out, key=lambda c: (c[0], c[1].left, c[1].bottom))


def remove(ly: db.Layout, cell: str, cut: str, box: db.DBox) -> int:
    """Delete the cut shapes of `cell` itself equal to `box`; returns how many."""
    li = ly.find_layer(*tech.LAYERS[cut])
    shapes = ly.cell(cell).shapes(li)
    hit = [s for s in shapes.each() if s.dbbox() == box]
    for s in hit:
        shapes.erase(s)
    return len(hit)
