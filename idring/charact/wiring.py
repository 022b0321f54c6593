"""Where a cell's wiring resistance sits: for every net of its RC netlist, the resistance
between the terminals on it (device terminals and the port), from the extracted resistor
network (TICER keeps every terminal node and the DC resistances between them exactly).

A net's figure is its largest terminal-to-terminal resistance: for an emitter follower's output,
from its emitter to the base it drives; for a tail, from the pair's emitters to the tail's
collector; for an output, from the collector to the pin. `idring rc nets CELL` prints them.
"""
import numpy as np

from ..cells.spec import logical_lines
from . import extract


def _net(node: str, ports: set) -> str:
    return node if node in ports else node.split(".", 1)[0]


def terminals(sub: extract.Subckt, names: dict | None = None) -> dict:
    """{net: {node: [labels]}}: the terminal nodes of each net (device terminals by their
    schematic names where the LVS cross-reference gives them, and the port)."""
    names = names or {}
    ports = set(sub.ports)
    out = {}
    for inst, nodes, model, _ in sub.devices:
        dev = names.get(inst, inst)
        pins = ("C", "B", "E", "S") if model.startswith("npn") else ("D", "G", "S", "B") if "mos" in model else ("1", "2", "bn")
        for pin, node in zip(pins, nodes):
            out.setdefault(_net(node, ports), {}).setdefault(node, []).append(f"{dev}.{pin}")
    for p in sub.ports:
        out.setdefault(p, {}).setdefault(p, []).append("port")
    return out


def resistors(text: str) -> list:
    out = []
    for ln in logical_lines(text):
        tok = ln.split()
        if tok and tok[0][0] in "Rr" and len(tok) >= 4:
            out.append((tok[1], tok[2], float(tok[3])))
    return out


def effective(res: list, a: str, nodes: list) -> dict:
    """{node: resistance from a} through the resistors `res` (a connected network, every R > 0)."""
    idx = {n: k for k, n in enumerate(sorted({x for r in res for x in r[:2]} | set(nodes) | {a}))}
    g = np.zeros((len(idx), len(idx)))
    for x, y, r in res:
        i, j = idx[x], idx[y]
        g[i, i] += 1 / r
        g[j, j] += 1 / r
        g[i, j] -= 1 / r
        g[j, i] -= 1 / r
    keep = [k for k in range(len(idx)) if k != idx[a]]            # a grounded
    gr = g[np.ix_(keep, keep)]
    out = {}
    for n in nodes:
        if n == a:
            out[n] = 0.0
            continue
        i = keep.index(idx[n])
        e = np.zeros(len(keep))
        e[i] = 1.0
        out[n] = float(np.linalg.solve(gr, e)[i])
    return out


def nets(name: str, netlist_path=None) -> list:
    """[(net, ohm, from, to)] for every net with two or more terminal nodes, largest first: its
    largest terminal-to-terminal resistance and the terminals it lies between."""
    from ..cells import get
    from . import bench, sim
    nl = bench.load(name, netlist_path) if netlist_path else sim.netlist(name)
    try:
        names = extract.schematic_names(nl.sub, get(name).schematic)
    except Exception:                  # a netlist without its LVS cross-reference: instance names
        names = {}
    res = resistors(nl.path.read_text())
    ports = set(nl.sub.ports)
    by_net = {}
    for x, y, r in res:
        by_net.setdefault(_net(x, ports), []).append((x, y, r))
    out = []
    for net, terms in terminals(nl.sub, names).items():
        nodes = sorted(terms)
        if len(nodes) < 2 or net not in by_net:
            continue
        worst = (0.0, "", "")
        for a in nodes:
            for b, ohm in effective(by_net[net], a, nodes).items():
                if ohm > worst[0]:
                    worst = (ohm, a, b)
        ohm, a, b = worst
        out.append((net, round(ohm, 2), "/".join(terms[a]), "/".join(terms[b])))
    return sorted(out, key=lambda r: -r[1])
