"""Every check of a placed structure at its edges (docs/spec.md section 7, and 4.4 for the bias
rule): the z3 proof's spacing, pair and length terms just inside and one 5 nm grid step past
their limits, on each side; one item failing among many; an input removed or garbled is
CannotJudge or a failing record, never a pass; the networkx trace needing every pin; the
structure's record; the bias rule read from a placement; the reductions the checks use, fed
unequal inputs in both orders. All on synthetic routes, layouts and records: no kit run here."""
import dataclasses
import json
from types import SimpleNamespace

import klayout.db as db
import pytest

from idring import paths, spec
from idring.place import bias, netlist, proof, report, router, trace
from idring.place import signoff as psignoff
from idring.place.geometry import OBSTACLE, SPACING, Rect, Routes
from idring.signoff import drc, lvs
from idring.verdict import CannotJudge

from test_place_proof import CUT, D, TOL, _route_pair, detail, edit, failed, lengthen, small
from test_place_trace import BUF_LABELS, CDL, M3, PORTS, big, build

STEP = 5                     # nm: the kit's manufacturing grid, one step past a limit

# ---- the z3 proof: spacing on a metal and on a via layer ---------------------------------------

# a_P's first tap in small(): Metal3 pad x 900..1100, y 1750..2250; Via3 905..1095, 1905..2095;
# Via4 905..1095, 4905..5095. Each case puts another net's rectangle (an obstacle) at gap g from
# one of them, on one side: (layer, its rectangle at gap g).
NEAR = {
    "Metal3 left": ("Metal3", lambda g: Rect(OBSTACLE, "Metal3", 300, 1750, 900 - g, 2250)),
    "Metal3 right of a_N": ("Metal3", lambda g: Rect(OBSTACLE, "Metal3", 1520 + g, 2170, 2000, 2670)),
    "Metal3 below": ("Metal3", lambda g: Rect(OBSTACLE, "Metal3", 900, 1000, 1100, 1750 - g)),
    "Via3 left": ("Via3", lambda g: Rect(OBSTACLE, "Via3", 905 - g - 190, 1905, 905 - g, 2095)),
    "Via3 below": ("Via3", lambda g: Rect(OBSTACLE, "Via3", 905, 1905 - g - 190, 1095, 1905 - g)),
    "Via4 above": ("Via4", lambda g: Rect(OBSTACLE, "Via4", 905, 5095 + g, 1095, 5095 + g + 190)),
}


@pytest.mark.parametrize("case", sorted(NEAR))
def test_spacing_at_the_rule_passes_one_step_closer_fails(case):
    layer, near = NEAR[case]
    rule = SPACING[layer]
    r = small()
    at = prove_with(r, near(rule))
    assert at.ok, at.text()
    closer = prove_with(r, near(rule - STEP))
    assert failed(closer) == {f"spacing {layer}"}, closer.text()
    gaps = detail(closer, f"spacing {layer}")
    assert str(near(rule - STEP)) in gaps and f"{rule - STEP}" in gaps     # the gap named, whichever side


def test_metal1_spacing_is_its_own_rule():
    """Metal1's rule (M1.b, 180 nm) is not Metal2..5's (210 nm): a VEE rail stub at 180 nm from a
    Metal1 obstacle passes, at 175 fails."""
    rule = SPACING["Metal1"]
    assert rule < SPACING["Metal2"]
    r = small()
    r = edit(r, nets=r.nets + ["VEE"], shapes=r.shapes + [Rect("VEE", "Metal1", 0, 0, 2000, 300)])
    assert prove_with(r, Rect(OBSTACLE, "Metal1", 0, 300 + rule, 2000, 700)).ok
    res = prove_with(r, Rect(OBSTACLE, "Metal1", 0, 300 + rule - STEP, 2000, 700))
    assert failed(res) == {"spacing Metal1"}, res.text()


def prove_with(r: Routes, ob: Rect):
    return proof.prove(edit(r, obstacles=r.obstacles + [ob]))


def test_spacing_between_two_route_nets_at_the_rule_and_one_step_closer():
    """a_N's first Metal3 pad (220 nm right of a_P's) moved left: 210 nm is the rule, 205 fails."""
    r = small()
    pad = next(s for s in r.shapes if s.net == "a_N" and s.layer == "Metal3" and s.x1 < 5000)
    for dx, ok in ((10, True), (15, False)):
        moved = dataclasses.replace(pad, x1=pad.x1 - dx, x2=pad.x2 - dx)
        res = proof.prove(edit(r, shapes=[moved if s == pad else s for s in r.shapes]))
        assert res.ok == ok and failed(res) == (set() if ok else {"spacing Metal3"}), (dx, res.text())


def test_spacing_needs_both_gaps_below_the_rule():
    """Diagonal neighbours: one gap at the rule and the other one step below passes (no point is
    closer in both x and y); both one step below fails (Chebyshev: stricter than the kit's
    Euclidean rule, 290 nm here, by design of the proof)."""
    rule = SPACING["Metal3"]
    corner = lambda gx, gy: Rect(OBSTACLE, "Metal3", 300, 1000, 900 - gx, 1750 - gy)
    r = small()
    assert prove_with(r, corner(rule, rule - STEP)).ok
    assert prove_with(r, corner(rule - STEP, rule)).ok
    assert failed(prove_with(r, corner(rule - STEP, rule - STEP))) == {"spacing Metal3"}


def test_spacing_box_found_in_both_orders_of_the_shapes():
    """The layer's search box is the min and max over its shapes: a violation at the lowest and
    one at the highest shape are found whether the shapes come in one order or the reverse."""
    rule = SPACING["Metal5"]
    r = small()
    low = Rect(OBSTACLE, "Metal5", 0, 4500, 1000, 4900 - rule + STEP)       # below a's P trunk, leftmost
    high = Rect(OBSTACLE, "Metal5", 11000, 6780 + rule - STEP, 12600, 7200)  # above b's N trunk, rightmost
    for ob in (low, high):
        for shapes in (r.shapes, r.shapes[::-1]):
            res = proof.prove(edit(r, shapes=shapes, obstacles=r.obstacles + [ob]))
            assert failed(res) == {"spacing Metal5"} and str(ob) in detail(res, "spacing Metal5"), res.text()


# ---- the z3 proof: the pair and its length ---------------------------------------------------------

PAIR_TERMS = {"pair a: a_P beside a_N", "pair a: a_N beside a_P", "pair a: apart"}


@pytest.mark.parametrize("side", ["N above P", "N below P"])
@pytest.mark.parametrize("dy, fails", [(0, set()), (-STEP, PAIR_TERMS), (STEP, PAIR_TERMS - {"pair a: apart"})],
                         ids=["at the spacing", "one step closer", "one step farther"])
def test_pair_trunks_exactly_at_the_spacing(side, dy, fails):
    """a_N's whole trunk moved: at place.pair_spacing from a_P's it proves; 5 nm closer breaks
    "never closer" (apart) and "at the spacing" (beside, both ways); 5 nm farther only "at the
    spacing". On either side of P: below, a_N's first stub is lengthened by what its two stubs
    lost, so that only the pair terms are judged."""
    assert router.PAIR_SPACING == D - router.W
    if side == "N above P":
        r = _shift(small(), "a_N", dy)
    else:
        r = lengthen(_shift(small(), "a_N", -2 * D - dy), "a_N", 4 * D)
    res = proof.prove(r)
    assert failed(res) == fails, res.text()


@pytest.mark.parametrize("net, fails", [("a_P", {"pair a: a_P beside a_N"}), ("a_N", {"pair a: a_N beside a_P"})],
                         ids=["P past N", "N past P"])
def test_pair_over_the_whole_trunk(net, fails):
    """One trunk 5 nm longer than the other at its right end: that point has no partner."""
    r = small()
    last = max((s for s in r.shapes if s.net == net and s.layer == "Metal5"), key=lambda s: s.x2)
    wire = max((w for w in r.wires if w.net == net and w.layer == "Metal5"), key=lambda w: w.x2)
    res = proof.prove(edit(r, shapes=[dataclasses.replace(s, x2=s.x2 + STEP) if s == last else s for s in r.shapes],
                           wires=[dataclasses.replace(w, x2=w.x2 + STEP) if w == wire else w for w in r.wires]))
    assert failed(res) == fails, res.text()


@pytest.mark.parametrize("net", ["a_P", "a_N"], ids=["P longer", "N longer"])
def test_length_difference_at_the_tolerance_passes_one_step_more_fails(net):
    assert TOL == round(spec.get("place.length_tolerance") * 1000)
    at = proof.prove(lengthen(small(), net, TOL))
    assert at.ok, at.text()
    assert f"|difference| {TOL} nm" in detail(at, "length a")
    past = proof.prove(lengthen(small(), net, TOL + STEP))
    assert failed(past) == {"length a"}, past.text()
    assert f"|difference| {TOL + STEP} nm" in detail(past, "length a")


def test_the_pair_limits_are_the_specs_not_the_routes():
    """A routes copy stating a zero spacing and a huge tolerance for its pairs is still judged by
    place.pair_spacing and place.length_tolerance."""
    assert (proof.PAIR_SPACING, proof.LENGTH_TOLERANCE) == (router.PAIR_SPACING, TOL)
    r = lengthen(small(), "a_P", TOL + STEP)
    loose = edit(r, pairs=[dataclasses.replace(p, spacing=0, tolerance=10 ** 9) for p in r.pairs])
    res = proof.prove(loose)
    assert failed(res) == {"length a"} and f"(tolerance {TOL} nm)" in detail(res, "length a"), res.text()
    assert "at 420 nm centre distance (220 nm edge gap)" in detail(res, "pair a: a_P beside a_N")


def test_report_mismatch_is_the_same_either_way():
    """report.pair_rows: |L(P) - L(N)| for P longer and for N longer, the same figure."""
    rows = [report.pair_rows(lengthen(small(), net, 700), {})[0] for net in ("a_P", "a_N")]
    assert rows[0]["mismatch_um"] == rows[1]["mismatch_um"] == 0.7
    assert (rows[0]["len_p_um"], rows[0]["len_n_um"]) == (rows[1]["len_n_um"], rows[1]["len_p_um"])


def _shift(r: Routes, net: str, dy: int) -> Routes:
    """`net`'s Metal5 trunk and Via4s moved up by dy, its Metal4 stubs stretched to follow."""
    up = lambda s: dataclasses.replace(s, y1=s.y1 + dy, y2=s.y2 + dy)
    trunk = lambda s: s.net == net and s.layer in ("Metal5", "Via4")
    shapes = [up(s) if trunk(s) else (dataclasses.replace(s, y2=s.y2 + dy) if s.net == net and s.layer == "Metal4"
                                      else s) for s in r.shapes]
    wires = [up(w) if trunk(w) else (dataclasses.replace(w, y1=w.y1 + dy) if w.net == net else w) for w in r.wires]
    return edit(r, shapes=shapes, wires=wires)


def several() -> Routes:
    """Four pairs a..d on Metal5 (tracks 3 D apart), taps at two cells each, and a VB net."""
    r = Routes()
    for k, name in enumerate("abcd"):
        _route_pair(r, name, 5000 + 3 * k * D, [1000 + 2000 * k, 9000 + 2000 * k], 2000)
    r.nets.append("VB")
    r.terminals.append(Rect("VB", "Metal3", 0, 500, 16000, 800))
    r.shapes += [Rect("VB", "Via3", 17000 - CUT, 650 - CUT, 17000 + CUT, 650 + CUT),
                 Rect("VB", "Metal3", 16000, 500, 17100, 800), Rect("VB", "Metal4", 16900, 400, 17100, 1200)]
    return r


def _plant(r: Routes, pair: str, fault: str) -> Routes:
    if fault == "P longer":
        return lengthen(r, f"{pair}_P", TOL + STEP)
    if fault == "N longer":
        return lengthen(r, f"{pair}_N", TOL + STEP)
    return _shift(r, f"{pair}_N", {"N closer": -STEP, "N farther": STEP}[fault])


PLANTS = {"P longer": {"length c"}, "N longer": {"length c"},
          "N closer": {"pair c: c_P beside c_N", "pair c: c_N beside c_P", "pair c: apart"},
          "N farther": {"pair c: c_P beside c_N", "pair c: c_N beside c_P"}}


def test_several_pairs_prove():
    res = proof.prove(several())
    assert res.ok, res.text()
    assert len(res.checks) == 9 + 5 + 4 * 4        # nets, layers Metal3..5 Via3..4, four terms a pair


@pytest.mark.parametrize("fault", sorted(PLANTS))
def test_one_pair_failing_among_several(fault):
    res = proof.prove(_plant(several(), "c", fault))
    assert failed(res) == PLANTS[fault], res.text()
    assert res.text().endswith(f"proof: FAILED ({len(PLANTS[fault])} checks)")


def test_one_net_of_many_disconnected():
    r = several()
    via = next(s for s in r.shapes if s.net == "c_N" and s.layer == "Via3" and s.x1 > 9000)
    res = proof.prove(edit(r, shapes=[s for s in r.shapes if s != via]))
    assert failed(res) == {"connected c_N"}, res.text()


def test_one_undecided_query_fails_the_proof(monkeypatch):
    """rlimit exhausted on the length query alone (the others answer): the proof fails."""
    real = proof._Query.solve

    def starved(self, body):
        return ("unknown", None, "canceled (a test)") if "declare-const lp" in body else real(self, body)
    monkeypatch.setattr(proof._Query, "solve", starved)
    res = proof.prove(small())
    assert not res.ok and failed(res) == {"length a", "length b"}, res.text()
    assert "no answer within rlimit" in detail(res, "length a")


@pytest.mark.parametrize("second, joined", [
    (Rect("X", "Metal3", 1000, 0, 2000, 200), True),              # shares the edge x = 1000
    (Rect("X", "Metal3", 1000, 200, 2000, 400), False),           # meets it at a corner only
    (Rect("X", "Metal3", 1000 + STEP, 0, 2000, 200), False),      # one step apart
    (Rect("X", "Via3", 1000, 5, 1190, 195), False),               # a cut abutting the metal's end
    (Rect("X", "Via3", 1000 - STEP, 5, 1185, 195), True),         # a cut overlapping it by one step
], ids=["edge", "corner", "gap", "cut abutting", "cut overlapping"])
def test_connected_at_its_edges(second, joined):
    """Same-layer rectangles join along a shared stretch of edge, not at a corner; a cut joins a
    metal only where they overlap with area."""
    r = Routes(nets=["X"], terminals=[Rect("X", "Metal3", 0, 0, 1000, 200)], shapes=[second])
    res = proof.prove(r)
    assert res.ok == joined and failed(res) == (set() if joined else {"connected X"}), res.text()


# ---- the z3 proof: nothing to prove, or its file missing or garbled --------------------------------

def test_empty_routes_cannot_be_judged():
    with pytest.raises(CannotJudge, match="no net"):
        proof.prove(Routes())
    r = small()
    with pytest.raises(CannotJudge, match="no shape"):
        proof.prove(edit(r, shapes=[], wires=[]))
    with pytest.raises(CannotJudge, match="a_P, which is not among"):
        proof.prove(edit(r, nets=[n for n in r.nets if n != "a_P"]))


def test_routes_file_missing_or_garbled_cannot_be_judged(tmp_path):
    f = small().save(tmp_path / "routes.json")
    assert proof.load(f) == small() and proof.prove(proof.load(f)).ok
    with pytest.raises(CannotJudge, match="no routes file"):
        proof.load(tmp_path / "absent.json")
    text = f.read_text()
    garbled = {"cut off": text[: len(text) // 2], "empty": "", "a list": "[]", "no shapes key": '{"nets": []}',
               "empty rectangle": text.replace('"x2": 1100', '"x2": 900', 1), "binary": "\x00\xff"}
    for what, bad in garbled.items():
        f.write_bytes(bad.encode("latin-1"))
        with pytest.raises(CannotJudge, match="garbled"):
            proof.load(f)


# ---- the networkx trace ----------------------------------------------------------------------------

def test_gds_without_labels_fails(tmp_path):
    rep = trace.check(*build(tmp_path, buf_labels=(), ports={}))
    assert not rep.ok and not rep.nets
    pins = ("A_P", "Z_P", "VCC", "VEE")
    want = [f"u{i}.{p} (cml_buf_x1, net " for i in (1, 2, 3) for p in pins]
    assert len(rep.missing) == 12 + 5
    for w in want:
        assert any(m.startswith(w) and m.endswith("no label for this pin") for m in rep.missing), w
    assert sorted(m for m in rep.missing if m.startswith("port:")) == sorted(
        f"port:{p}: no label for this port of the top .SUBCKT" for p in PORTS)


def test_one_pin_label_of_many_missing_is_named_alone(tmp_path):
    ports = {k: v for k, v in PORTS.items() if k != "OUT_N"}
    rep = trace.check(*build(tmp_path, ports=ports))
    assert not rep.ok and rep.missing == ["port:OUT_N: no label for this port of the top .SUBCKT"], rep.text()
    labels = [lab for lab in BUF_LABELS if lab[1] != "VCC"]
    rep = trace.check(*build(tmp_path, buf_labels=labels))
    assert sorted(rep.missing) == [f"u{i}.VCC (cml_buf_x1, net VCC): no label for this pin" for i in (1, 2, 3)]


def _gds_of(tmp_path, build_cells):
    ly = db.Layout()
    ly.dbu = 0.001
    build_cells(ly)
    f = tmp_path / "x.gds"
    ly.write(str(f))
    return f


def test_gds_empty_missing_or_garbled(tmp_path):
    gds, cdl = build(tmp_path)
    assert trace.check(gds, cdl).ok
    # the top cell with nothing in it: no label, no metal, every pin missing
    empty_top = _gds_of(tmp_path, lambda ly: ly.create_cell("ring"))
    rep = trace.check(empty_top, cdl)
    assert not rep.ok and len(rep.missing) == 3 + 5, rep.text()     # three instances absent, five ports
    no_cells = _gds_of(tmp_path, lambda ly: None)
    with pytest.raises(CannotJudge, match="no cell 'ring'"):
        trace.check(no_cells, cdl)
    with pytest.raises(CannotJudge, match="no GDS"):
        trace.check(tmp_path / "absent.gds", cdl)
    data = gds.read_bytes()
    for bad in (b"", data[: len(data) // 2], b"garbage" * 50):
        f = tmp_path / "bad.gds"
        f.write_bytes(bad)
        with pytest.raises(CannotJudge, match="unreadable GDS"):
            trace.check(f, cdl)


GARBLED_CDL = {             # what: (damage to the CDL text, what CannotJudge says)
    "cut off": (lambda t: t[: t.index("Xu2")], "has no .ENDS"),
    "no .SUBCKT": (lambda t: "* nothing here\n", "no .SUBCKT"),
    "empty": (lambda t: "", "no .SUBCKT"),
    "stray .ENDS": (lambda t: ".ENDS\n" + t, ".ENDS with no .SUBCKT open"),
    "nested": (lambda t: t.replace(".ENDS\n.SUBCKT cml_fill", ".SUBCKT cml_fill", 1), "opens a .SUBCKT inside"),
    "junk outside": (lambda t: t + "this is no netlist\n", "outside any .SUBCKT"),
    "junk inside": (lambda t: t.replace("Xu1", "%% Xu1", 1), "no element"),
    "no cell": (lambda t: t.replace("Xu3 n1 OUT_N VCC VEE cml_buf_x1", "Xu3", 1), "instance line without a cell"),
}


@pytest.mark.parametrize("what", sorted(GARBLED_CDL))
def test_cdl_garbled_cannot_be_judged(tmp_path, what):
    damage, says = GARBLED_CDL[what]
    gds, cdl = build(tmp_path, cdl=damage(CDL))
    with pytest.raises(CannotJudge, match=says):
        trace.check(gds, cdl)


def test_cdl_missing_or_binary_or_without_the_top(tmp_path):
    gds, cdl = build(tmp_path)
    with pytest.raises(CannotJudge, match="no CDL"):
        trace.check(gds, tmp_path / "absent.cdl")
    cdl.write_bytes(b"\xff\xfe\x00.SUBCKT")
    with pytest.raises(CannotJudge, match="not a text CDL"):
        trace.check(gds, cdl)
    cdl.write_text(CDL.replace(".SUBCKT ring", ".SUBCKT other"))
    with pytest.raises(CannotJudge, match="no .SUBCKT ring"):
        trace.check(gds, cdl)


def test_trace_limits_at_their_edges():
    assert (trace.MAX_OPEN, trace.MAX_MERGED) == (spec.get("trace.max_open"), spec.get("trace.max_merged"))
    assert trace.verdict(trace.MAX_OPEN, trace.MAX_MERGED, [])
    assert not trace.verdict(trace.MAX_OPEN + 1, trace.MAX_MERGED, [])
    assert not trace.verdict(trace.MAX_OPEN, trace.MAX_MERGED + 1, [])
    assert not trace.verdict(trace.MAX_OPEN, trace.MAX_MERGED, ["u1.A_P: no label"])


def test_one_merged_pair_among_many_is_named_alone(tmp_path):
    """In the 40-cell structure a Metal3 bridge from one hop (r2n3: u2_2.Z_P to u2_3.A_P) to the
    next (r2n4): those two nets merged, nothing else, named by their least terminals."""
    gds, cdl = big(tmp_path)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("big")
    t = db.DTrans(db.DVector(4 * 2, 5 * 2))           # row 2 (upright), cell 2
    top.shapes(ly.layer(M3, 0)).insert(db.DBox(5.0, 3.0, 7.0, 3.5).transformed(t))   # hop 2 to hop 3's Metal3
    ly.write(str(gds))
    rep = trace.check(gds, cdl)
    assert not rep.ok and not rep.open and not rep.missing, rep.text()
    assert rep.merged == [("r2n3", "r2n4", "u2_2.Z_P", "u2_3.Z_P")], rep.merged


# ---- the structure's record ------------------------------------------------------------------------

@pytest.fixture
def structure(tmp_path):
    """A Built-like structure from the synthetic trace layout and proof routes (they are two
    different structures, each good for its own check)."""
    gds, cdl = build(tmp_path)
    rj = small().save(tmp_path / "routes.json")
    return SimpleNamespace(gds=gds, cdl=cdl, routes_json=rj, case=SimpleNamespace(name="ring"), dir=tmp_path)


def _quiet(*a):
    pass


def test_structure_checks_pass_on_good_inputs(structure):
    res = psignoff.checks(structure, kit=False, log=_quiet)
    assert res["z3 proof"][0] and res["networkx trace"][0], res


@pytest.mark.parametrize("damage, check", [
    (lambda s: s.routes_json.unlink(), "z3 proof"),
    (lambda s: s.routes_json.write_text("{"), "z3 proof"),
    (lambda s: s.routes_json.write_text(Routes().to_json()), "z3 proof"),
    (lambda s: s.gds.unlink(), "networkx trace"),
    (lambda s: s.gds.write_bytes(s.gds.read_bytes()[:100]), "networkx trace"),
    (lambda s: s.cdl.write_text(CDL[:200]), "networkx trace"),
], ids=["routes missing", "routes garbled", "routes empty", "gds missing", "gds cut off", "cdl cut off"])
def test_a_check_that_cannot_run_is_recorded_failed(structure, damage, check):
    damage(structure)
    res = psignoff.checks(structure, kit=False, log=_quiet)
    ok, why = res[check]
    assert ok is False and why.startswith("could not run: CannotJudge"), res
    other = ({"z3 proof", "networkx trace"} - {check}).pop()
    assert res[other][0], res                          # the other check still ran and passed


def test_an_undecided_proof_is_recorded_failed(structure, monkeypatch):
    real = proof.prove
    monkeypatch.setattr(proof, "prove", lambda routes: real(routes, rlimit=1))
    ok, why = psignoff.checks(structure, kit=False, log=_quiet)["z3 proof"]
    assert ok is False and why.endswith("undecided") and why.startswith("0 of "), why


def _kit(monkeypatch, drc_result, lvs_result):
    """The kit's runs replaced by what they would return: {rule: items} for DRC, (status,
    layout devices, schematic devices, port pairs) for LVS, or the exception they raise."""
    def run_drc(gds, top, run_dir, mode):
        if isinstance(drc_result, Exception):
            raise drc_result
        return drc.DrcResult(gds, top, sum(drc_result.values()), drc_result)

    def run_lvs(gds, cdl, top, run_dir, mode):
        if isinstance(lvs_result, Exception):
            raise lvs_result
        return lvs.LvsResult(top, *lvs_result[:3], 0.0, run_dir, lvs_result[3], lvs.failed_terms(*lvs_result))
    monkeypatch.setattr(drc, "run_drc", run_drc)
    monkeypatch.setattr(lvs, "run_lvs", run_lvs)


PORTS_OK = [("VCC", "VCC"), ("A_P", "A_P")]
KIT_CASES = {
    "both good": ({}, ("Match", 78, 78, PORTS_OK), True, True),
    "one DRC item": ({"M5.b": 1}, ("Match", 78, 78, PORTS_OK), False, True),
    "DRC wrote no report": (CannotJudge("kit DRC (exit 1) wrote no merged report"), ("Match", 78, 78, PORTS_OK),
                            False, True),
    "DRC crashed": (RuntimeError("klayout died"), ("Match", 78, 78, PORTS_OK), False, True),
    "LVS no database": ({}, CannotJudge("kit LVS left 0 databases"), True, False),
    "LVS top absent": ({}, ("Absent", 0, 0, []), True, False),
    "LVS one device short": ({}, ("Match", 77, 78, PORTS_OK), True, False),
    "LVS port mismatch": ({}, ("Match", 78, 78, [("VCC", "VCC"), ("A_P", "A_N")]), True, False),
}


@pytest.mark.parametrize("case", list(KIT_CASES))
def test_kit_checks_record_what_the_runs_found(structure, monkeypatch, case):
    d, v, drc_ok, lvs_ok = KIT_CASES[case]
    _kit(monkeypatch, d, v)
    res = psignoff.checks(structure, kit=True, log=_quiet)
    assert (res["kit DRC"][0], res["kit LVS"][0]) == (drc_ok, lvs_ok), res
    assert set(res) == set(psignoff.CHECKS)
    for k, exc in (("kit DRC", d), ("kit LVS", v)):
        if isinstance(exc, Exception):
            assert res[k][1] == f"could not run: {type(exc).__name__}: {exc}"


def test_record_round_trip_and_one_failing_check_named_alone(monkeypatch, tmp_path):
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    good = {k: (True, "fine") for k in psignoff.CHECKS}
    psignoff.save_record("s", good)
    assert psignoff.failures(psignoff.read_record("s")) == []
    for k in psignoff.CHECKS:
        psignoff.save_record("s", dict(good, **{k: (False, "broken")}))
        assert psignoff.failures(psignoff.read_record("s")) == [f"{k}: broken"]


def test_a_record_missing_or_garbled_cannot_be_judged(monkeypatch, tmp_path):
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    with pytest.raises(CannotJudge, match="no record"):
        psignoff.read_record("absent")
    psignoff.record_path("s").parent.mkdir(parents=True, exist_ok=True)
    psignoff.record_path("s").write_text('{"z3 proof": ')
    with pytest.raises(CannotJudge, match="garbled record"):
        psignoff.read_record("s")
    good = {k: {"ok": True, "detail": "fine"} for k in psignoff.CHECKS}
    bad = {"empty": {}, "a check left out": {k: v for k, v in good.items() if k != "kit LVS"},
           "a check not known": dict(good, extra={"ok": True, "detail": ""}),
           "ok as text": dict(good, **{"kit DRC": {"ok": "true", "detail": "0 items"}}),
           "no detail": dict(good, **{"z3 proof": {"ok": True}}), "a list": [good]}
    for what, rec in bad.items():
        with pytest.raises(CannotJudge):
            psignoff.failures(rec)


# ---- the bias rule, read from a placement -----------------------------------------------------------

def _row(cells_: list, biases: dict) -> list:
    """Slots of one row: `cells_` left to right, 10 columns each, a cml_bias (10 columns) at the
    positions in `biases` ({index before which it sits: name})."""
    slots, x = [], 0
    for i, c in enumerate(cells_ + [None]):
        if i in biases:
            slots.append({"inst": biases[i], "cell": "cml_bias", "row": 0, "x": x, "width": 10})
            x += 10
        if c is not None:
            slots.append({"inst": f"u{i}", "cell": c, "row": 0, "x": x, "width": 10})
            x += 10
    return slots


def test_bias_rule_at_its_edge():
    """bias.gates_per_cell (docs/spec.md section 4.4) x1 tails on one cml_bias pass; one more
    needs a second bias cell, and the netlist adds it."""
    n = bias.design.BIAS_GATES_PER_CELL
    assert n == spec.get("bias.gates_per_cell") and bias.tail_units("cml_buf_x1") == 1.0
    at = ["cml_buf_x1"] * n
    assert bias.rule_failures(_row(at, {n // 2: "bias0"})) == []
    past = at + ["cml_buf_x1"]
    broken = bias.rule_failures(_row(past, {n // 2: "bias0"}))
    assert broken == [f"1 cml_bias for {n + 1} x1 tails: the rule ({n} a cell, at least one) needs 2"], broken
    # shares 17/4 = 4.25 and 51/4 = 12.75 tails, each +- 0.5: 4 and 13 tails left of the two
    assert bias.rule_failures(_row(past, {4: "bias0", 13: "bias1"})) == []
    assert bias.rule_failures(_row(at, {n // 4: "bias0", 3 * n // 4: "bias1"}))      # one too many
    case = lambda k: SimpleNamespace(cells={f"u{i}": "cml_buf_x1" for i in range(k)})
    assert [c for _, c in netlist.support_instances(case(n))] == ["cml_bias"]
    assert [c for _, c in netlist.support_instances(case(n + 1))] == ["cml_bias", "cml_bias"]
    assert bias.rule_failures(_row(["cml_buf_x1"], {})) == [f"0 cml_bias for 1 x1 tails: the rule ({n} a cell, "
                                                            "at least one) needs 1"]


def test_bias_cell_in_the_middle_within_one_cells_load_in_both_orders():
    """The window around a bias cell's share is the greatest cell's load (here a x4, 4 tails),
    not the least (a x1): the same cells in either order. 4 x1 and one x4 (8 tails): the share
    is 4, so 2 to 6 tails left of the bias pass, 1 or 7 would not."""
    cells_ = ["cml_buf_x1"] * 4 + ["cml_buf_x4"]
    # (bias before cell index: passes) per order; x1 first: 2 tails left at the edge, 1 past it;
    # x4 first: 4 + 2 = 6 at the edge, 7 past it
    edges = {"x1 first": (cells_, {2: True, 1: False}), "x4 first": (cells_[::-1], {3: True, 4: False})}
    for name, (order, cases) in edges.items():
        for at, ok in cases.items():
            assert (bias.rule_failures(_row(order, {at: "bias0"})) == []) == ok, (name, at)
    assert bias.CENTRE_IMBALANCE == spec.get("bias.centre_imbalance") == 1
    assert bias.share_window(0, 1, 8000, 4000) == (4000, 12000)


def test_damaged_placement_file_breaks_the_bias_rule(tmp_path):
    slots = _row(["cml_buf_x1"] * 4, {2: "bias0"})
    f = tmp_path / "placement.json"
    f.write_text(json.dumps({"slots": slots}))
    assert bias.rule_failures(bias.read_slots(f)) == []
    moved = [dict(s, x=1000) if s["cell"] == "cml_bias" else s for s in slots]
    f.write_text(json.dumps({"slots": moved}))
    assert bias.rule_failures(bias.read_slots(f)) == ["bias0: 4 x1 tails left of its centre, its share 2 +- 0.5"]
    with pytest.raises(CannotJudge, match="no placement"):
        bias.read_slots(tmp_path / "absent.json")
    for bad in ("", "{}", '{"slots": []}', '{"slots": [{"cell": "cml_buf_x1"}]}', '{"slots": [{"cell": 1, "row": 0, '
                '"x": 0, "width": 1}]}'):
        f.write_text(bad)
        with pytest.raises(CannotJudge):
            bias.read_slots(f)
