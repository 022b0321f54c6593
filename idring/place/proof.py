"""A z3 proof of the router's output, independent of the router's own reasoning.

The router decides where wires go by its own search; a bug there (a dropped via, a pair that
drifts apart, a stub too close to a cell's metal) would pass unnoticed if its own bookkeeping
were trusted. So this module reads only the drawn result (geometry.Routes) and asks z3, per
property, for a counterexample; `unsat` is the proof, `sat` comes with the offending shapes, and
a query that runs out of its resource limit (`unknown`) fails the proof too.

The geometric rules (when two rectangles touch, when they are too close, what a partner wire
is) are written once as SMT-LIB macros over the coordinates and evaluated by z3. Python only
chooses which rectangles go into a query; where it leaves some out, the comment there says why
that cannot turn a failure into a proof.

1. connected NET: a Boolean side per rectangle (shapes and terminals of the net), the first
   terminal on side A, some other rectangle on side B, equal sides wherever two touch.
   `unsat` = one piece. Same-layer rectangles touch when they overlap or share a stretch of
   edge (a corner alone is a zero-width joint: no contact); a cut touches a metal it joins
   where they overlap with positive area. Python offers z3 the pairs whose closed boxes meet
   (any layers): a pair left out cannot touch, so its constraint was vacuous, and a missing
   constraint could only make `sat` easier anyway, so the pre-selection cannot fake a proof.
2. spacing LAYER: a point q in a rectangle B strictly within SPACING of a route shape A of
   another net in x and in y (Chebyshev). Closed rectangles have such a point iff both their
   x gap and y gap are below the rule (overlap included), so `unsat` proves no pair is closer;
   the kit's rule is Euclidean and Euclidean < s implies both gaps < s, so it is proved too.
   The layer's area is cut (k-d, halving) into half-open regions of q; a region's query holds
   every B that meets the region and every A whose open s-neighbourhood does. A violation's
   witness q lies in exactly one region, and its A and B both meet that region, so the
   regions together miss no pair.
3. pair NAME: every point of P's trunk (its wires on pair.layer) has an N trunk wire parallel
   to it at centre distance spacing + width (on either side), and vice versa; and no point
   of one trunk is closer than that to the other (Chebyshev: linear, and stricter than
   Euclidean). The trunk wires' drawn width is not checked (a Wire carries none).
4. length NAME: |sum of P's wire lengths - sum of N's| <= tolerance.

The pair's spacing and the length tolerance are docs/spec.md section 7's (place.pair_spacing,
place.length_tolerance), whatever the routes state for them: a routes file cannot loosen them.
The trunk width is the routes' own.

Not proved here, left to the kit's DRC: widths, enclosures, same-net notches, density.

Limits are counts: z3's rlimit per query and a fixed random seed, never wall time.

A proof over nothing is no proof: routes with no nets or no drawn shape, a pair naming a net
the routes do not hold, or a layer whose shapes no region query covered raise CannotJudge
(idring.verdict), and so does a routes.json that is missing or garbled (load).
"""
import dataclasses
import time
from dataclasses import dataclass, field

import numpy as np
import z3

from .. import spec
from ..tech import DBU
from ..verdict import CannotJudge, need
from .geometry import SPACING, VIA_LAYERS, OBSTACLE, Routes

SEED = 0
RLIMIT = 5_000_000       # per query; the largest of the 2000-shape synthetic case takes 0.2 M
REGION = 300             # rectangles per spacing query: the search grows faster than linearly
PAIR_SPACING = round(spec.get("place.pair_spacing") / DBU)           # nm, edge to edge
LENGTH_TOLERANCE = round(spec.get("place.length_tolerance") / DBU)   # nm, |L(P) - L(N)|

# the geometric rules, written once; z3 expands them over each rectangle's numbers
_RULES = """
(define-fun meet ((a1 Int) (a2 Int) (b1 Int) (b2 Int)) Bool (and (<= a1 b2) (<= b1 a2)))
(define-fun cross ((a1 Int) (a2 Int) (b1 Int) (b2 Int)) Bool (and (< a1 b2) (< b1 a2)))
(define-fun joins ((cut Int) (m Int)) Bool {joins})
(define-fun touch ((la Int) (ax1 Int) (ay1 Int) (ax2 Int) (ay2 Int)
                   (lb Int) (bx1 Int) (by1 Int) (bx2 Int) (by2 Int)) Bool
  (or (and (= la lb) (or (and (meet ax1 ax2 bx1 bx2) (cross ay1 ay2 by1 by2))
                         (and (cross ax1 ax2 bx1 bx2) (meet ay1 ay2 by1 by2))))
      (and (or (joins la lb) (joins lb la)) (cross ax1 ax2 bx1 bx2) (cross ay1 ay2 by1 by2))))
(define-fun inside ((x Real) (y Real) (x1 Real) (y1 Real) (x2 Real) (y2 Real)) Bool
  (and (<= x1 x) (<= x x2) (<= y1 y) (<= y y2)))
(define-fun near ((x Real) (y Real) (x1 Real) (y1 Real) (x2 Real) (y2 Real) (s Real)) Bool
  (and (< (- x1 s) x) (< x (+ x2 s)) (< (- y1 s) y) (< y (+ y2 s))))
(define-fun beside ((h Bool) (x Real) (y Real) (wh Bool) (x1 Real) (y1 Real) (x2 Real) (y2 Real) (d Real)) Bool
  (and (= h wh) (ite h (and (<= x1 x) (<= x x2) (or (= (+ y d) y1) (= (- y d) y1)))
                       (and (<= y1 y) (<= y y2) (or (= (+ x d) x1) (= (- x d) x1))))))
"""


@dataclass
class ProofResult:
    ok: bool
    checks: list = field(default_factory=list)     # [(name, "unsat"/"sat"/"unknown", detail)]
    seconds: float = 0.0

    def text(self) -> str:
        lines = [f"{name}: {answer} ({detail})" for name, answer, detail in self.checks]
        failed = sum(answer != "unsat" for _, answer, _ in self.checks)
        lines.append("proof: ok" if self.ok else f"proof: FAILED ({failed} checks)")
        return "\n".join(lines)


def _n(v) -> str:
    """An SMT-LIB numeral (negative numbers are (- k))."""
    return str(v) if v >= 0 else f"(- {-v})"


def _r(r) -> str:
    return f"{_n(r.x1)} {_n(r.y1)} {_n(r.x2)} {_n(r.y2)}"


def _num(v) -> str:
    f = v.as_fraction()
    return str(f.numerator) if f.denominator == 1 else f"{float(f):.3f}"


class _Query:
    """One z3 query: SMT-LIB text in, the answer and model out, limited by rlimit only."""

    def __init__(self, rlimit: int, layers: dict):
        self.rlimit = rlimit
        joins = " ".join(f"(and (= cut {layers[c]}) (or (= m {layers[a]}) (= m {layers[b]})))"
                         for c, (a, b) in VIA_LAYERS.items())
        self.prelude = _RULES.format(joins=f"(or {joins})")

    def solve(self, body: str):
        s = z3.Solver()
        s.set("rlimit", self.rlimit, "random_seed", SEED)
        s.from_string(self.prelude + body)
        answer = str(s.check())
        return answer, (s.model() if answer == "sat" else None), s.reason_unknown()


def _layer_codes(routes: Routes) -> dict:
    """Layers as integers, so that the touch rule in z3 can compare them."""
    names = sorted({r.layer for r in routes.shapes + routes.terminals + routes.obstacles}
                   | {l for c, ab in VIA_LAYERS.items() for l in (c, *ab)})
    return {name: i for i, name in enumerate(names)}


def _unknown(reason: str) -> str:
    return f"no answer within rlimit: {reason}"


def _connected(q: _Query, net: str, shapes: list, terminals: list, layers: dict):
    rects = terminals + shapes           # rects[0] is the first terminal (or shape)
    n = len(rects)
    if n == 0:
        return (f"connected {net}", "sat", "nothing drawn and no terminal")
    a = np.array([(r.x1, r.y1, r.x2, r.y2) for r in rects], dtype=np.int64)
    # candidate touching pairs: closed bounding boxes meet (see the module docstring)
    meet = ((a[:, None, 0] <= a[None, :, 2]) & (a[None, :, 0] <= a[:, None, 2]) &
            (a[:, None, 1] <= a[None, :, 3]) & (a[None, :, 1] <= a[:, None, 3]))
    ii, jj = np.nonzero(np.triu(meet, 1))
    decl = "".join(f"(declare-const s{i} Bool)" for i in range(n))
    lines = [decl, "(assert s0)", f"(assert (or false {' '.join(f'(not s{i})' for i in range(1, n))}))"]
    for i, j in zip(ii.tolist(), jj.tolist()):
        ri, rj = rects[i], rects[j]
        lines.append(f"(assert (=> (touch {layers[ri.layer]} {_r(ri)} {layers[rj.layer]} {_r(rj)}) (= s{i} s{j})))")
    answer, model, reason = q.solve("\n".join(lines))
    what = f"{len(shapes)} shapes, {len(terminals)} terminals"
    if answer == "unsat":
        return (f"connected {net}", answer, f"proved: {what} one piece")
    if answer == "unknown":
        return (f"connected {net}", answer, _unknown(reason))
    apart = [r for i, r in enumerate(rects) if z3.is_false(model.eval(z3.Bool(f"s{i}"), model_completion=True))]
    more = f" and {len(apart) - 3} more" if len(apart) > 3 else ""
    return (f"connected {net}", answer, f"not connected: {what}; {len(apart)} apart from {rects[0]}: "
            + ", ".join(map(str, apart[:3])) + more)


def _any(prefix: str, n: int) -> str:
    return f"(assert (or false {' '.join(f'{prefix}{i}' for i in range(n))}))"


def _spacing_region(q: _Query, rule: int, box: tuple, a_in: list, b_in: list, nets: dict):
    """A route shape A and a rectangle B of another net closer than `rule`, the witness point
    in `box` (x from lo inclusive to hi exclusive, y likewise)."""
    lx, ly, hx, hy = box
    lines = ["(declare-const x Real)(declare-const y Real)(declare-const na Int)(declare-const nb Int)",
             f"(assert (<= {_n(lx)} x))(assert (< x {_n(hx)}))(assert (<= {_n(ly)} y))(assert (< y {_n(hy)}))",
             "(assert (distinct na nb))"]
    lines += [f"(declare-const a{i} Bool)(assert (=> a{i} (and (near x y {_r(r)} {rule}) (= na {nets[r.net]}))))"
              for i, r in enumerate(a_in)]
    lines += [f"(declare-const b{i} Bool)(assert (=> b{i} (and (inside x y {_r(r)}) (= nb {nets[r.net]}))))"
              for i, r in enumerate(b_in)]
    lines += [_any("a", len(a_in)), _any("b", len(b_in))]
    answer, model, reason = q.solve("\n".join(lines))
    if answer == "sat":
        pick = lambda p, rs: next(r for i, r in enumerate(rs) if z3.is_true(model.eval(z3.Bool(f"{p}{i}"), True)))
        return answer, (pick("a", a_in), pick("b", b_in))
    return answer, reason


def _regions(box: tuple, a_all: list, b_all: list, rule: int, most: int):
    """Split `box` (half-open) into regions of at most `most` rectangles (or no longer than
    2 rules a side), each with every A whose open rule-neighbourhood meets it and every B that
    meets it: the only rectangles a violation with its witness point there can involve."""
    lx, ly, hx, hy = box
    a_in = [r for r in a_all if r.x1 - rule < hx and r.x2 + rule > lx and r.y1 - rule < hy and r.y2 + rule > ly]
    if not a_in:
        return                               # no route shape near: no witness here
    b_in = [r for r in b_all if r.x1 < hx and r.x2 >= lx and r.y1 < hy and r.y2 >= ly]
    if len(a_in) + len(b_in) <= most or max(hx - lx, hy - ly) <= 2 * rule:
        yield box, a_in, b_in
    elif hx - lx >= hy - ly:
        m = (lx + hx) // 2
        yield from _regions((lx, ly, m, hy), a_in, b_in, rule, most)
        yield from _regions((m, ly, hx, hy), a_in, b_in, rule, most)
    else:
        m = (ly + hy) // 2
        yield from _regions((lx, ly, hx, m), a_in, b_in, rule, most)
        yield from _regions((lx, m, hx, hy), a_in, b_in, rule, most)


def _gaps(a, b):
    return max(0, b.x1 - a.x2, a.x1 - b.x2), max(0, b.y1 - a.y2, a.y1 - b.y2)


def _spacing(q: _Query, layer: str, routes: Routes, nets: dict, most: int):
    if layer not in SPACING:
        raise ValueError(f"no spacing rule for layer {layer!r} (known: {', '.join(SPACING)})")
    rule = SPACING[layer]
    a_all = [r for r in routes.shapes if r.layer == layer]
    others = [r for r in routes.terminals + routes.obstacles if r.layer == layer]
    # every witness point lies within a rule of some route shape, so in this box
    box = (min(r.x1 for r in a_all) - rule, min(r.y1 for r in a_all) - rule,
           max(r.x2 for r in a_all) + rule, max(r.y2 for r in a_all) + rule)
    name = f"spacing {layer}"
    count = 0
    for region, a_in, b_in in _regions(box, a_all, a_all + others, rule, most):
        count += 1
        answer, got = _spacing_region(q, rule, region, a_in, b_in, nets)
        if answer == "sat":
            a, b = got
            gx, gy = _gaps(a, b)
            return (name, answer, f"{a} and {b} closer than {rule} nm (gaps x {gx}, y {gy} nm)")
        if answer == "unknown":
            return (name, answer, f"region {region}: " + _unknown(got))
    # every route shape lies inside the box, so at least one region holds it: none means the
    # box was computed wrong, and an empty search proves nothing
    need(count > 0, f"{name}: no region query covered its {len(a_all)} route shapes")
    return (name, "unsat", f"proved: {len(a_all)} route shapes against each other and {len(others)} terminals "
            f"and obstacles: none of different nets closer than {rule} nm in both x and y "
            f"({count} region queries; Chebyshev, so the kit's Euclidean rule holds too)")


def _trunk(routes: Routes, net: str, layer: str) -> list:
    """[(wire, horizontal, its box as SMT-LIB numerals)] of the net's wires on `layer`."""
    out = []
    for w in routes.wires:
        if w.net != net or w.layer != layer or w.length == 0:
            continue       # a zero-length wire has no extent to pair
        if w.x1 != w.x2 and w.y1 != w.y2:
            raise ValueError(f"diagonal wire {w}")
        box = f"{_n(min(w.x1, w.x2))} {_n(min(w.y1, w.y2))} {_n(max(w.x1, w.x2))} {_n(max(w.y1, w.y2))}"
        out.append((w, "true" if w.y1 == w.y2 else "false", box))
    return out


def _coverage(q: _Query, pair, a: str, b: str, ta: list, tb: list):
    """Some point of a's trunk with no b trunk wire parallel at centre distance d."""
    d = pair.spacing + pair.width
    name = f"pair {pair.name}: {a} beside {b}"
    if not ta or not tb:
        return (name, "sat", f"{a if not ta else b} has no trunk wire on {pair.layer}: nothing to pair (no query)")
    lines = ["(declare-const x Real)(declare-const y Real)(declare-const h Bool)"]
    for i, (_, hor, box) in enumerate(ta):
        lines.append(f"(declare-const w{i} Bool)(assert (=> w{i} (and (inside x y {box}) (= h {hor}))))")
    lines.append(_any("w", len(ta)))
    for _, hor, box in tb:
        lines.append(f"(assert (not (beside h x y {hor} {box} {d})))")
    answer, model, reason = q.solve("\n".join(lines))
    if answer == "unsat":
        return (name, answer, f"proved: every point of {a}'s {len(ta)} {pair.layer} trunk wires has {b} parallel "
                f"at {d} nm centre distance ({pair.spacing} nm edge gap)")
    if answer == "unknown":
        return (name, answer, _unknown(reason))
    w = next(t[0] for i, t in enumerate(ta) if z3.is_true(model.eval(z3.Bool(f"w{i}"), True)))
    x, y = (_num(model.eval(z3.Real(v), True)) for v in "xy")
    return (name, answer, f"point ({x}, {y}) on {w} has no {b} trunk at {d} nm centre distance")


def _apart(q: _Query, pair, tp: list, tn: list):
    """A point of P's trunk closer than spacing + width (Chebyshev) to a point of N's."""
    d = pair.spacing + pair.width
    name = f"pair {pair.name}: apart"
    lines = ["(declare-const px Real)(declare-const py Real)(declare-const qx Real)(declare-const qy Real)",
             f"(assert (< (- px qx) {d}))(assert (< (- qx px) {d}))",
             f"(assert (< (- py qy) {d}))(assert (< (- qy py) {d}))"]
    for p, pts, t in (("u", "px py", tp), ("v", "qx qy", tn)):
        lines += [f"(declare-const {p}{i} Bool)(assert (=> {p}{i} (inside {pts} {box})))"
                  for i, (_, _, box) in enumerate(t)]
        lines.append(_any(p, len(t)))
    answer, model, reason = q.solve("\n".join(lines))
    if answer == "unsat":
        return (name, answer, f"proved: no point of {pair.p}'s trunk within {d} nm of {pair.n}'s (Chebyshev)")
    if answer == "unknown":
        return (name, answer, _unknown(reason))
    pt = lambda a, b: f"({_num(model.eval(z3.Real(a), True))}, {_num(model.eval(z3.Real(b), True))})"
    return (name, answer, f"{pair.p} at {pt('px', 'py')} and {pair.n} at {pt('qx', 'qy')} closer than {d} nm")


def _lengths(q: _Query, pair, routes: Routes):
    lp = [w.length for w in routes.wires if w.net == pair.p]
    ln = [w.length for w in routes.wires if w.net == pair.n]
    body = ("(declare-const lp Int)(declare-const ln Int)"
            f"(assert (= lp (+ 0 {' '.join(map(str, lp))})))(assert (= ln (+ 0 {' '.join(map(str, ln))})))"
            f"(assert (> (abs (- lp ln)) {pair.tolerance}))")
    answer, model, reason = q.solve(body)
    P, N = sum(lp), sum(ln)
    said = f"{pair.p} {P} nm, {pair.n} {N} nm, |difference| {abs(P - N)} nm"
    if answer == "unknown":
        return (f"length {pair.name}", answer, _unknown(reason))
    verdict = "proved: " if answer == "unsat" else "beyond tolerance: "
    return (f"length {pair.name}", answer, f"{verdict}{said} (tolerance {pair.tolerance} nm)")


def prove(routes: Routes, rlimit: int = RLIMIT, region: int = REGION) -> ProofResult:
    """Every net connected, every route shape spaced from other nets' metal, every pair at its
    spacing along its whole trunk, every pair's lengths within tolerance."""
    start = time.perf_counter()       # reported only; the limits are counts
    need(routes.nets, "the routes hold no net: nothing to prove")
    need(routes.shapes, f"the routes draw no shape for their {len(routes.nets)} nets: nothing to prove")
    for pair in routes.pairs:
        for net in (pair.p, pair.n):
            need(net in routes.nets, f"pair {pair.name} names {net}, which is not among the routes' nets")
    layers = _layer_codes(routes)
    q = _Query(rlimit, layers)
    nets = {OBSTACLE: -1}
    for r in routes.shapes + routes.terminals:
        nets.setdefault(r.net, len(nets))
    checks = []
    for net in routes.nets:
        checks.append(_connected(q, net, [r for r in routes.shapes if r.net == net],
                                 [r for r in routes.terminals if r.net == net], layers))
    for layer in sorted({r.layer for r in routes.shapes}):
        checks.append(_spacing(q, layer, routes, nets, region))
    for pair in routes.pairs:
        pair = dataclasses.replace(pair, spacing=PAIR_SPACING, tolerance=LENGTH_TOLERANCE)
        tp, tn = _trunk(routes, pair.p, pair.layer), _trunk(routes, pair.n, pair.layer)
        checks.append(_coverage(q, pair, pair.p, pair.n, tp, tn))
        checks.append(_coverage(q, pair, pair.n, pair.p, tn, tp))
        checks.append(_apart(q, pair, tp, tn))
        checks.append(_lengths(q, pair, routes))
    ok = all(answer == "unsat" for _, answer, _ in checks)
    return ProofResult(ok=ok, checks=checks, seconds=time.perf_counter() - start)


def load(path) -> Routes:
    """The routes a run wrote (routes.json), or CannotJudge when the file is missing or garbled."""
    try:
        return Routes.load(path)
    except FileNotFoundError:
        raise CannotJudge(f"{path}: no routes file") from None
    except (ValueError, KeyError, TypeError, AttributeError) as e:   # JSON, a field, an empty Rect
        raise CannotJudge(f"{path}: garbled routes file ({type(e).__name__}: {e})") from None
