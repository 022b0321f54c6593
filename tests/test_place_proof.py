"""The z3 proof of the routes: a small hand-built structure proves ok, each damaged copy fails
the check meant for its fault (and only that one where the damage is clean), a query starved of
resources fails, and a synthetic structure at full size proves within the time budget."""
import dataclasses

from idring.place import router
from idring.place.geometry import OBSTACLE, Pair, Rect, Routes, Wire
from idring.place.proof import prove

# the router's trunk width, pair spacing (docs/spec.md section 7, place.pair_spacing) and length
# tolerance (place.length_tolerance), so the structures here are judged by the stated rules
W, GAP, TOL = router.W, router.PAIR_SPACING, router.LENGTH_TOLERANCE     # 200, 220: tracks 420 apart
D = W + GAP
CUT = 95                     # half a 190 nm cut


def _route_pair(r: Routes, name: str, track: int, cols: list, pin_y: int, seg: int = 2000, tol: int = TOL):
    """P on `track`, N one track above; a Metal4 stub per tap (P at x, N at x + D) down through
    Via4 and Via3 to a Metal3 pin (N's pin one track above P's, so the stubs are equally long)."""
    p, n = f"{name}_P", f"{name}_N"
    r.nets += [p, n]
    r.pairs.append(Pair(name, p, n, "Metal5", GAP, W, tol))
    x0, x1 = cols[0], cols[-1] + D
    cuts = list(range(x0, x1, seg)) + [x1]
    for net, t, dx in ((p, track, 0), (n, track + D, D)):
        for i, (a, b) in enumerate(zip(cuts, cuts[1:])):
            r.shapes.append(Rect(net, "Metal5", a - (W // 2 if i == 0 else 0), t - W // 2,
                                 b + (W // 2 if b == x1 else 0), t + W // 2))
            r.wires.append(Wire(net, "Metal5", a, t, b, t))
        for c in cols:
            x, y = c + dx, pin_y + dx
            r.shapes += [Rect(net, "Via4", x - CUT, t - CUT, x + CUT, t + CUT),
                         Rect(net, "Metal4", x - W // 2, min(t, y) - W // 2, x + W // 2, max(t, y) + W // 2),
                         Rect(net, "Via3", x - CUT, y - CUT, x + CUT, y + CUT),
                         Rect(net, "Metal3", x - W // 2, y - 250, x + W // 2, y + 250)]
            r.wires.append(Wire(net, "Metal4", x, t, x, y))
            r.terminals.append(Rect(net, "Metal3", x - W // 2, y - 250, x + W // 2, y + 250))


def small() -> Routes:
    """Two pairs on Metal5 (a at y 5000/5420, b at 6260/6680), taps at two cells each, a VB net
    (one Metal3 track terminal, a Metal4 strap on a Via3), a Metal3 and a Metal4 obstacle."""
    r = Routes()
    _route_pair(r, "a", 5000, [1000, 9000], 2000)
    _route_pair(r, "b", 5000 + 3 * D, [3000, 11000], 2000)
    r.nets.append("VB")
    r.terminals.append(Rect("VB", "Metal3", 0, 500, 12000, 800))
    r.shapes += [Rect("VB", "Via3", 6000 - CUT, 650 - CUT, 6000 + CUT, 650 + CUT),
                 Rect("VB", "Metal4", 5900, 400, 6100, 1200)]
    r.wires.append(Wire("VB", "Metal4", 6000, 500, 6000, 1100))
    r.obstacles += [Rect(OBSTACLE, "Metal3", 1520 + 210, 1500, 2600, 2000),   # exactly the rule from a_N's pad
                    Rect(OBSTACLE, "Metal4", 7000, 1000, 8000, 1500)]
    return r


def failed(res) -> set:
    return {name for name, answer, _ in res.checks if answer != "unsat"}


def detail(res, name) -> str:
    return next(d for n, _, d in res.checks if n == name)


def edit(routes: Routes, **lists) -> Routes:
    return dataclasses.replace(routes, **{k: list(v) for k, v in lists.items()})


def test_good_structure_proves():
    res = prove(small())
    assert res.ok, res.text()
    names = [n for n, _, _ in res.checks]
    assert names[:5] == ["connected a_P", "connected a_N", "connected b_P", "connected b_N", "connected VB"]
    assert {"spacing Metal3", "spacing Metal4", "spacing Metal5", "spacing Via3", "spacing Via4"} <= set(names)
    assert {"pair a: a_P beside a_N", "pair a: a_N beside a_P", "pair a: apart", "length a"} <= set(names)
    text = res.text()
    assert "connected a_P: unsat (proved: 13 shapes, 2 terminals one piece)" in text
    assert "length a: unsat (proved: a_P 14420 nm, a_N 14420 nm" in text
    assert text.endswith("proof: ok")


def test_removed_via_disconnects():
    r = small()
    via = next(s for s in r.shapes if s.net == "a_P" and s.layer == "Via3" and s.x1 > 5000)
    res = prove(edit(r, shapes=[s for s in r.shapes if s != via]))
    assert failed(res) == {"connected a_P"}, res.text()
    assert "2 apart" in detail(res, "connected a_P") and res.text().endswith("proof: FAILED (1 checks)")


def test_single_terminal_net_needs_its_via():
    r = small()
    res = prove(edit(r, shapes=[s for s in r.shapes if not (s.net == "VB" and s.layer == "Via3")]))
    assert failed(res) == {"connected VB"}, res.text()


def test_shape_moved_within_rule_reports_both_rects():
    r = small()
    pad = next(s for s in r.shapes if s.net == "a_N" and s.layer == "Metal3" and s.x1 < 5000)
    moved = dataclasses.replace(pad, x1=pad.x1 - 15, x2=pad.x2 - 15)        # 205 nm from a_P's pad
    res = prove(edit(r, shapes=[moved if s == pad else s for s in r.shapes]))
    assert failed(res) == {"spacing Metal3"}, res.text()
    d = detail(res, "spacing Metal3")
    assert str(moved) in d and "Rect(net='a_P', layer='Metal3'" in d and "gaps x 205" in d


def test_obstacle_touching_a_route():
    r = small()
    stub = next(s for s in r.shapes if s.net == "b_P" and s.layer == "Metal4" and s.x1 < 5000)
    ob = Rect(OBSTACLE, "Metal4", stub.x1 - 300, 3000, stub.x1, 3200)        # abuts the stub
    res = prove(edit(r, obstacles=r.obstacles + [ob]))
    assert failed(res) == {"spacing Metal4"}, res.text()
    assert str(ob) in detail(res, "spacing Metal4") and str(stub) in detail(res, "spacing Metal4")


def _shift_n_trunk(r: Routes, dy: int) -> Routes:
    """a_N's trunk and Via4s up by dy, its stubs stretched to reach them (still connected)."""
    up = lambda s: dataclasses.replace(s, y1=s.y1 + dy, y2=s.y2 + dy)
    is_trunk = lambda s: s.net == "a_N" and s.layer in ("Metal5", "Via4")
    stretch = lambda s: dataclasses.replace(s, y2=s.y2 + dy) if s.net == "a_N" and s.layer == "Metal4" else s
    shapes = [up(s) if is_trunk(s) else stretch(s) for s in r.shapes]
    wires = [up(w) if is_trunk(w) else (dataclasses.replace(w, y1=w.y1 + dy) if w.net == "a_N" else w)
             for w in r.wires]
    return edit(r, shapes=shapes, wires=wires)


def test_n_trunk_one_track_away():
    res = prove(_shift_n_trunk(small(), D))
    # the stubs grew by a track each (840 nm in all): within the length tolerance, so only the pair fails
    assert failed(res) == {"pair a: a_P beside a_N", "pair a: a_N beside a_P"}, res.text()
    assert "has no a_N trunk at 420 nm" in detail(res, "pair a: a_P beside a_N")


def test_n_trunk_shortened():
    r = small()
    first = min((s for s in r.shapes if s.net == "a_N" and s.layer == "Metal5"), key=lambda s: s.x1)
    wire = min((w for w in r.wires if w.net == "a_N" and w.layer == "Metal5"), key=lambda w: w.x1)
    shapes = [dataclasses.replace(s, x1=s.x1 + 5) if s == first else s for s in r.shapes]
    wires = [dataclasses.replace(w, x1=w.x1 + 5) if w == wire else w for w in r.wires]
    res = prove(edit(r, shapes=shapes, wires=wires))
    # 5 nm is within the length tolerance: only the pair check sees it
    assert failed(res) == {"pair a: a_P beside a_N"}, res.text()
    assert f"on {Wire('a_P', 'Metal5', 1000, 5000, 3000, 5000)}" in detail(res, "pair a: a_P beside a_N")


def test_converging_trunk():
    """a_N's middle trunk segment 5 nm closer to a_P: legal for the kit (215 nm >= 210 nm), not
    for the pair (the router's pair-spacing constraint dropped)."""
    r = small()
    seg = next(s for s in r.shapes if s.net == "a_N" and s.layer == "Metal5" and s.x1 == 3000)
    wire = next(w for w in r.wires if w.net == "a_N" and w.layer == "Metal5" and w.x1 == 3000)
    shapes = [dataclasses.replace(s, y1=s.y1 - 5, y2=s.y2 - 5) if s == seg else s for s in r.shapes]
    wires = [dataclasses.replace(w, y1=w.y1 - 5, y2=w.y2 - 5) if w == wire else w for w in r.wires]
    res = prove(edit(r, shapes=shapes, wires=wires))
    assert failed(res) == {"pair a: apart", "pair a: a_P beside a_N", "pair a: a_N beside a_P"}, res.text()
    assert "closer than 420 nm" in detail(res, "pair a: apart")


def lengthen(r: Routes, net: str, dl: int) -> Routes:
    """`net`'s first Metal4 stub drawn `dl` nm further down past its pad (still connected)."""
    stub = next(s for s in r.shapes if s.net == net and s.layer == "Metal4")
    wire = next(w for w in r.wires if w.net == net and w.layer == "Metal4")
    shapes = [dataclasses.replace(s, y1=s.y1 - dl) if s == stub else s for s in r.shapes]
    wires = [dataclasses.replace(w, y2=w.y2 - dl) if w == wire else w for w in r.wires]
    return edit(r, shapes=shapes, wires=wires)


def test_p_lengthened_beyond_tolerance():
    res = prove(lengthen(small(), "a_P", TOL + 100))
    assert failed(res) == {"length a"}, res.text()
    assert f"a_P {14420 + TOL + 100} nm, a_N 14420 nm, |difference| {TOL + 100} nm" in detail(res, "length a")


def test_rlimit_reports_unknown():
    res = prove(small(), rlimit=1)
    assert not res.ok
    assert {answer for _, answer, _ in res.checks} == {"unknown"}, res.text()
    assert "no answer within rlimit" in res.text() and res.text().endswith(f"proof: FAILED ({len(res.checks)} checks)")


def test_spacing_regions_miss_no_pair():
    """A violation is found however finely the layer is cut into region queries (wherever the
    region edges fall, down to cuts through the gap itself)."""
    r = small()
    ob = Rect(OBSTACLE, "Metal5", 4000, 5520 + 200, 4500, 5920)      # 200 nm above a_N's trunk
    bad = edit(r, obstacles=r.obstacles + [ob])
    for most in (1, 5, 30, 1000):
        res = prove(bad, region=most)
        assert failed(res) == {"spacing Metal5"}, (most, res.text())
        assert str(ob) in detail(res, "spacing Metal5") and "gaps x 0, y 200" in detail(res, "spacing Metal5")
    assert prove(r, region=5).ok


def synthetic(rows: int = 5, cols: int = 20, pairs_per_row: int = 4) -> Routes:
    """A full-size structure: rows of 24 x 12 um cells, each with 40 Metal3 and 10 Metal4
    obstacles and a Metal3 VB track (abutting along the row, joined across rows by a Metal4
    spine); per row, pairs on Metal5 with taps in four cells each."""
    cw, ch = 24000, 12000
    r = Routes()
    for row in range(rows):
        y0 = row * ch
        for c in range(cols):
            x0 = c * cw
            r.terminals.append(Rect("VB", "Metal3", x0, y0 + 400, x0 + cw, y0 + 700))
            r.obstacles += [Rect(OBSTACLE, "Metal3", x0 + 1400 + i * 2700, y0 + 1200 + k * 900,
                                 x0 + 2400 + i * 2700, y0 + 1600 + k * 900) for i in range(8) for k in range(5)]
            r.obstacles += [Rect(OBSTACLE, "Metal4", x0 + 1400 + i * 2200, y0 + 2000, x0 + 1900 + i * 2200, y0 + 2400)
                            for i in range(10)]
        for j in range(pairs_per_row):
            cells = [j * 5 + k for k in range(4)]
            _route_pair(r, f"p{row}_{j}", y0 + 6000 + j * 3 * D,
                        [c * cw + 2000 + (c % 3) * 2000 for c in cells], y0 + 8000)
        r.shapes.append(Rect("VB", "Via3", 900 - CUT, y0 + 550 - CUT, 900 + CUT, y0 + 550 + CUT))
    r.nets.append("VB")
    r.shapes.append(Rect("VB", "Metal4", 800, 400, 1000, (rows - 1) * ch + 700))
    r.wires.append(Wire("VB", "Metal4", 900, 500, 900, (rows - 1) * ch + 600))
    return r


def test_synthetic_full_size_proves():
    r = synthetic()
    assert len(r.shapes) >= 2000 and len(r.obstacles) >= 5000 and len(r.nets) >= 40
    res = prove(r)
    assert res.ok, "\n".join(line for line in res.text().splitlines() if ": unsat (" not in line)
    assert len(res.checks) == len(r.nets) + 5 + 4 * len(r.pairs)
    print(f"\nsynthetic: {len(r.shapes)} shapes, {len(r.obstacles)} obstacles, {len(r.nets)} nets: "
          f"{len(res.checks)} checks in {res.seconds:.1f} s")


def test_synthetic_full_size_one_fault_found():
    """One obstacle abutting one stub among 5000 obstacles and 2000 shapes: found, and nothing else."""
    r = synthetic()
    stub = next(s for s in r.shapes if s.net == "p2_1_N" and s.layer == "Metal4")
    ob = Rect(OBSTACLE, "Metal4", stub.x2, (stub.y1 + stub.y2) // 2, stub.x2 + 150, (stub.y1 + stub.y2) // 2 + 300)
    res = prove(edit(r, obstacles=r.obstacles + [ob]))
    assert failed(res) == {"spacing Metal4"}, res.text()
    assert str(ob) in detail(res, "spacing Metal4") and str(stub) in detail(res, "spacing Metal4")
