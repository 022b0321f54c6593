"""Every cell limit of docs/spec.md section 4 at its edges, on synthetic records judged by the
same functions (idring/charact/limits.py) that judge the session's records in
tests/test_extracted.py, test_rc.py and test_hot.py: just inside each side passes (a value
equal to an "at most"/"at least"/"within" limit passes, equal to a "below"/"above" limit
fails), just past each side fails; one record failing among every CI corner x temperature,
for each side and each term; an empty list, a record without its field and a garbled field
each fail (CannotJudge or a failure, never a pass). Then each worst/least/greatest reduction
the benches, reports and Liberty take, on unequal inputs in both orders. No simulation runs
here: every limit is read from docs/spec.md, every record is made in the test."""
import copy
import math

import numpy as np
import pytest

from idring import design, spec
from idring import tech
from idring.charact import bench, cmosbench, limits, pincap, rctarget, report, seqbench, table
from idring.verdict import CannotJudge

CORNERS = spec.words("conditions.ci_corners")
TEMPS = list(spec.floats("conditions.ci_temps"))
GRID = [(c, t) for c in CORNERS for t in TEMPS]


def fails(gate, *args) -> bool:
    """The gate refuses its input: a failure listed, or CannotJudge."""
    try:
        return bool(gate(*args))
    except CannotJudge:
        return True


def vt_mv(t):
    return design.vt(t) * 1e3


# --- records that pass every gate, at one condition -------------------------------------------------
def cml(corner="typ", t=27.0, **kw):
    lo, hi = spec.floats("swing.band_vt")
    dmax = spec.get("arc.delay_max")
    r = {"cell": "cml_x", "corner": corner, "temp_C": t, "netlist": "pex", "function_ok": True,
         "swing_mV": round((lo + hi) / 2 * vt_mv(t), 1),
         "max_vce_V": spec.get("vce.max") / 2, "max_vce_device": "xdut.q1 (DC 01)",
         "bias_max_vce_V": spec.get("vce.max") / 2, "bias_max_vce_device": "xbias.q3 (transient)",
         "arcs": [{"from": "A", "to": "Z", "delay_ps": dmax / 4, "rise_ps": dmax / 4, "fall_ps": dmax / 4}]}
    r.update(kw)
    return r


def converter(corner="typ", t=27.0, **kw):
    dmax = spec.get("arc.delay_max_cmos")
    r = cml(corner, t, cell="cml2cmos_x", swing_mV=spec.get("supply.vdd") * 1e3,
            lv_max_V=spec.get("supply.vdd"), max_rate_MHz=4 * spec.get("cmos.rate_min"),
            arcs=[{"from": "A", "to": "Z", "delay_ps": dmax / 4, "rise_ps": dmax / 4, "fall_ps": dmax / 4}])
    r.update(kw)
    return r


def cmos_in_rec(corner="typ", t=27.0, **kw):
    """cmos2cml: a CML output, a CMOS input reading low up to 0.45 VDD and high from 0.55 VDD."""
    dmax = spec.get("arc.delay_max_cmos_in")
    vdd = spec.get("supply.vdd")
    r = cml(corner, t, cell="cmos2cml_x", vil_V=0.45 * vdd, vih_V=0.55 * vdd,
            arcs=[{"from": "A", "to": "Z", "delay_ps": dmax / 4, "rise_ps": dmax / 4, "fall_ps": dmax / 4}])
    r.update(kw)
    return r


def latch_rec(corner="typ", t=27.0, **kw):
    r = cml(corner, t, cell="cml_latch_x", setup_monotonic=True, setup_ps=-0.5, hold_ps=0.5,
            arcs=[{"from": f, "to": "Q", "delay_ps": 20.0, "rise_ps": 10.0, "fall_ps": 10.0} for f in ("CK", "D")])
    r.update(kw)
    return r


def steps(passing: list, failing: list) -> list:
    return [{"f_GHz": f, "ok": True} for f in passing] + [{"f_GHz": f, "ok": False} for f in failing]


def div_rec(corner="typ", t=27.0, **kw):
    fmin = spec.get("div2.toggle_min")
    r = cml(corner, t, cell="cml_div2_x", max_toggle_GHz=2 * fmin,
            toggle_steps=steps([fmin / 2, fmin, 2 * fmin], [3 * fmin]))
    r.update(kw)
    return r


def grid(make, **kw) -> list:
    return [make(c, t, **kw) for c, t in GRID]


def planted(make, k, **bad) -> list:
    """Every CI condition passing but the k-th, which carries `bad`."""
    recs = grid(make)
    recs[k].update(bad)
    return recs


def where(c, t):
    return f"{c} {t:g} C"


# --- swing band (docs/spec.md 4.1): 6.00 and 12.00 VT pass ---------------------------------------------
def _swing_at(k_vt, t=27.0):
    return cml(t=t, swing_mV=k_vt * vt_mv(t))


@pytest.mark.parametrize("t", TEMPS)
def test_swing_edges_in_vt_at_every_temperature(t):
    lo, hi = spec.floats("swing.band_vt")
    for k in (lo, lo + 0.01, hi - 0.01, hi):
        assert not limits.swing([_swing_at(k, t)]), (k, t)
    for k in (lo - 0.01, hi + 0.01):
        assert limits.swing([_swing_at(k, t)]), (k, t)


@pytest.mark.parametrize("side", ["low", "high"])
def test_swing_one_condition_out_of_band_among_all(side):
    lo, hi = spec.floats("swing.band_vt")
    for k, (c, t) in enumerate(GRID):
        x = (lo - 0.01) if side == "low" else (hi + 0.01)
        bad = limits.swing(planted(cml, k, swing_mV=x * vt_mv(t)))
        assert len(bad) == 1 and where(c, t) in bad[0], bad


# --- vce (4.2): strictly below ---------------------------------------------------------------------
VCE_TERMS = [("max_vce_V", "xdut.q1"), ("bias_max_vce_V", "xbias.q3")]


@pytest.mark.parametrize("key,dev", VCE_TERMS)
def test_vce_edges_for_the_cell_and_its_bias_cell(key, dev):
    vmax = spec.get("vce.max")
    assert not limits.vce([cml(**{key: vmax - 1e-4})])
    assert limits.vce([cml(**{key: vmax})])               # "below": equality fails
    assert limits.vce([cml(**{key: vmax + 1e-4})])


@pytest.mark.parametrize("key,dev", VCE_TERMS)
def test_vce_one_device_over_among_all_conditions(key, dev):
    for k, (c, t) in enumerate(GRID):
        bad = limits.vce(planted(cml, k, **{key: spec.get("vce.max")}))
        assert len(bad) == 1 and where(c, t) in bad[0] and dev in bad[0], bad


# --- the converter (4.2): swing and rate at least, 1.2 V nodes at most -----------------------------------
def _cmos_edges():
    sw = spec.get("cmos.swing_min") * spec.get("supply.vdd") * 1e3
    lv, rate = spec.get("cmos.lv_max"), spec.get("cmos.rate_min")
    return {"swing_mV": (sw, sw - 0.1), "lv_max_V": (lv, lv + 0.001), "max_rate_MHz": (rate, rate - 1)}


@pytest.mark.parametrize("term", ["swing_mV", "lv_max_V", "max_rate_MHz"])
def test_converter_edges_for_each_term(term):
    at, past = _cmos_edges()[term]
    assert not limits.cmos([converter(**{term: at})])
    assert limits.cmos([converter(**{term: past})])


@pytest.mark.parametrize("term", ["swing_mV", "lv_max_V", "max_rate_MHz"])
def test_converter_one_condition_failing_among_all_for_each_term(term):
    past = _cmos_edges()[term][1]
    for k, (c, t) in enumerate(GRID):
        bad = limits.cmos(planted(converter, k, **{term: past}))
        assert len(bad) == 1 and where(c, t) in bad[0], bad


# --- a CMOS input (4.8): VIL at least cmos_in.vil x VDD, VIH at most cmos_in.vih x VDD --------------------
def _vil_vih_edges():
    vdd = spec.get("supply.vdd")
    vil, vih = spec.get("cmos_in.vil") * vdd, spec.get("cmos_in.vih") * vdd
    # (at the limit: passes, just inside: passes, just past: fails) for each threshold's one side
    return {"vil_V": (vil, vil + 0.001, vil - 0.001), "vih_V": (vih, vih - 0.001, vih + 0.001)}


@pytest.mark.parametrize("term", ["vil_V", "vih_V"])
def test_cmos_input_threshold_edges(term):
    at, inside, past = _vil_vih_edges()[term]
    assert not limits.cmos_in([cmos_in_rec(**{term: at})])
    assert not limits.cmos_in([cmos_in_rec(**{term: inside})])
    bad = limits.cmos_in([cmos_in_rec(**{term: past})])
    assert len(bad) == 1 and ("VIL" if term == "vil_V" else "VIH") in bad[0], bad


@pytest.mark.parametrize("term", ["vil_V", "vih_V"])
def test_cmos_input_the_other_side_of_each_threshold_is_no_limit(term):
    """VIL is bounded from below only, VIH from above only: a VIL up at VIH (a sharp switch) and a
    VIH down at VIL pass; VIL at VDD (never leaves low) is judged by VIH's side."""
    vdd = spec.get("supply.vdd")
    assert not limits.cmos_in([cmos_in_rec(vil_V=0.5 * vdd, vih_V=0.5 * vdd)])


@pytest.mark.parametrize("term", ["vil_V", "vih_V"])
def test_cmos_input_never_reading_one_way_fails(term):
    bad = limits.cmos_in([cmos_in_rec(**{term: None})])
    assert len(bad) == 1 and "never reads" in bad[0], bad


@pytest.mark.parametrize("term", ["vil_V", "vih_V"])
def test_cmos_input_one_condition_failing_among_all(term):
    past = _vil_vih_edges()[term][2]
    for k, (c, t) in enumerate(GRID):
        bad = limits.cmos_in(planted(cmos_in_rec, k, **{term: past}))
        assert len(bad) == 1 and where(c, t) in bad[0], bad


# --- arcs (4.3): above zero and below the bound ---------------------------------------------------------
ARC_GATES = [(limits.arcs, cml, "arc.delay_max"), (limits.arcs_cmos, converter, "arc.delay_max_cmos"),
             (limits.arcs_cmos_in, cmos_in_rec, "arc.delay_max_cmos_in")]


def _with_arc(make, **arc):
    r = make()
    r["arcs"] = [dict(r["arcs"][0], **arc)]
    return r


@pytest.mark.parametrize("gate,make,key", ARC_GATES)
def test_arc_delay_and_transition_edges(gate, make, key):
    dmax = spec.get(key)
    tmax = spec.get("arc.transition_factor") * dmax
    for term, bound in (("delay_ps", dmax), ("rise_ps", tmax), ("fall_ps", tmax)):
        for ok in (0.01, bound - 0.01):
            assert not gate([_with_arc(make, **{term: ok})]), (term, ok)
        for bad in (-0.01, 0.0, bound, bound + 0.01):           # "above zero and below": both fail at equality
            assert gate([_with_arc(make, **{term: bad})]), (term, bad)


@pytest.mark.parametrize("gate,make,key", ARC_GATES)
@pytest.mark.parametrize("term", ["delay_ps", "rise_ps", "fall_ps"])
@pytest.mark.parametrize("side", ["zero", "bound"])
def test_arc_one_condition_failing_among_all(gate, make, key, term, side):
    bound = spec.get(key) * (1 if term == "delay_ps" else spec.get("arc.transition_factor"))
    for k, (c, t) in enumerate(GRID):
        recs = grid(make)
        recs[k]["arcs"] = [dict(recs[k]["arcs"][0], **{term: 0.0 if side == "zero" else bound})]
        bad = gate(recs)
        assert len(bad) == 1 and where(c, t) in bad[0] and term.split("_")[0] in bad[0], bad


# --- the latch (4.3): |setup|, |hold| below -------------------------------------------------------------
@pytest.mark.parametrize("term,key", [("setup_ps", "latch.setup_max"), ("hold_ps", "latch.hold_max")])
def test_latch_setup_hold_edges_on_both_signs(term, key):
    m = spec.get(key)
    for v in (-(m - 0.1), 0.0, m - 0.1):
        assert not limits.latch([latch_rec(**{term: v})]), v
    for v in (-m, m, -(m + 0.1), m + 0.1):                      # "below": equality fails
        assert limits.latch([latch_rec(**{term: v})]), v


LATCH_PLANTS = {
    "setup, negative side": lambda: {"setup_ps": -spec.get("latch.setup_max")},
    "setup, positive side": lambda: {"setup_ps": spec.get("latch.setup_max")},
    "hold, negative side": lambda: {"hold_ps": -spec.get("latch.hold_max")},
    "hold, positive side": lambda: {"hold_ps": spec.get("latch.hold_max")},
    "no single boundary": lambda: {"setup_monotonic": False},
    "an arc from CK only": lambda: {"arcs": [latch_rec()["arcs"][0]]},
}


@pytest.mark.parametrize("plant", list(LATCH_PLANTS))
def test_latch_one_condition_failing_among_all(plant):
    for k, (c, t) in enumerate(GRID):
        res = limits.latch(planted(latch_rec, k, **LATCH_PLANTS[plant]()))
        assert len(res) == 1 and where(c, t) in res[0], res


# --- the divider (4.3): toggle rate at least -------------------------------------------------------------
def test_divider_toggle_rate_edges():
    fmin = spec.get("div2.toggle_min")
    at = div_rec(max_toggle_GHz=fmin, toggle_steps=steps([fmin / 2, fmin], [1.5 * fmin]))
    assert not limits.div2([at])
    below = div_rec(max_toggle_GHz=fmin - 0.5, toggle_steps=steps([fmin / 2, fmin - 0.5], [fmin]))
    assert limits.div2([below])
    first_fails = div_rec(max_toggle_GHz=0, toggle_steps=steps([], [fmin / 2, fmin]))
    assert limits.div2([first_fails])
    # a recorded rate that is not the highest step below which every step passes
    gap = div_rec(max_toggle_GHz=3 * fmin, toggle_steps=steps([fmin / 2, fmin, 3 * fmin], [2 * fmin]))
    assert limits.div2([gap])


def test_divider_one_condition_failing_among_all():
    fmin = spec.get("div2.toggle_min")
    for k, (c, t) in enumerate(GRID):
        recs = planted(div_rec, k, max_toggle_GHz=fmin / 2, toggle_steps=steps([fmin / 2], [fmin]))
        bad = limits.div2(recs)
        assert len(bad) == 1 and where(c, t) in bad[0], bad


# --- function and conditions ------------------------------------------------------------------------
def test_function_one_condition_failing_among_all():
    for k, (c, t) in enumerate(GRID):
        bad = limits.function(planted(cml, k, function_ok=False))
        assert len(bad) == 1 and where(c, t) in bad[0], bad
    assert not limits.function(grid(cml))


def test_conditions_missing_extra_duplicate_or_not_extracted():
    assert not limits.conditions(grid(cml), CORNERS, TEMPS)
    for k in range(len(GRID)):
        recs = grid(cml)
        del recs[k]
        assert limits.conditions(recs, CORNERS, TEMPS)
        assert limits.conditions(grid(cml) + [grid(cml)[k]], CORNERS, TEMPS)
        assert limits.conditions(planted(cml, k, netlist="schematic"), CORNERS, TEMPS)
    assert limits.conditions(grid(cml) + [cml("fast", 27.0)], CORNERS, TEMPS)


# --- bias (4.4) -----------------------------------------------------------------------------------------
def sweep(tails=None, hand=100.0):
    """A bias sweep that passes: every CI corner at -40..125 C in 15 C steps (the test's sweep),
    the tail rising (by 2.1 x unless `tails` are given), each equal to its hand value, the swing
    at 9 VT."""
    temps = [float(t) for t in range(-40, 126, 15)]
    recs = []
    for c in CORNERS:
        for i, t in enumerate(temps):
            tail = hand * (1 + i * 0.1) if tails is None else tails[i]
            recs.append({"corner": c, "temp_C": t, "tail_uA": tail, "hand_uA": tail,
                         "swing_mV": 9 * vt_mv(t)})
    return recs


def test_bias_hand_band_edges_both_sides():
    band = spec.get("bias.hand_band")
    hand = 100.0
    for tail in (hand * (1 - band), hand, hand * (1 + band)):
        assert not limits.bias_hand([{"corner": "typ", "temp_C": 27.0, "tail_uA": tail, "hand_uA": hand}]), tail
    for tail in (hand * (1 - band) - 0.1, hand * (1 + band) + 0.1):
        assert limits.bias_hand([{"corner": "typ", "temp_C": 27.0, "tail_uA": tail, "hand_uA": hand}]), tail


@pytest.mark.parametrize("side", [-1, 1])
def test_bias_hand_one_record_off_among_the_sweep(side):
    band = spec.get("bias.hand_band")
    recs = sweep()
    for k, r in enumerate(recs):
        rs = copy.deepcopy(recs)
        rs[k]["tail_uA"] = rs[k]["hand_uA"] * (1 + side * band) + side * 0.1
        bad = limits.bias_hand(rs)
        assert len(bad) == 1 and where(r["corner"], r["temp_C"]) in bad[0], bad


def test_bias_hand_verdict_record_today():
    """The record build/checks/bias_hand.json holds, computed on a sweep that misses the band on
    both sides (as the cells do: 0.906 to 1.069 in docs/spec.md 4.4)."""
    recs = sweep()
    recs[0]["tail_uA"] = recs[0]["hand_uA"] * 1.069
    recs[-1]["tail_uA"] = recs[-1]["hand_uA"] * 0.906
    v = limits.bias_hand_verdict(recs, "pytest x")
    assert v["ok"] is False and len(v["failures"]) == 2 and v["records"] == len(recs)
    assert (v["ratio_min"], v["ratio_max"]) == (0.906, 1.069) and v["command"] == "pytest x"


def test_bias_hand_verdict_is_written_where_unmet_reads_it(tmp_path):
    import json
    v = limits.bias_hand_verdict(sweep(), "pytest x")
    p = limits.write_check("bias_hand", v, build=tmp_path)
    assert p == tmp_path / "checks" / "bias_hand.json" and json.loads(p.read_text()) == v and v["ok"] is True


def test_bias_ptat_ratio_edge_and_monotonic_rise():
    rmin = spec.get("bias.ptat_ratio_min")
    cold = 256.0                                  # a power of two: cold * rmin / cold == rmin exactly
    def two(hot):
        return [{"corner": "typ", "temp_C": -40.0, "tail_uA": cold}, {"corner": "typ", "temp_C": 125.0, "tail_uA": hot}]
    assert not limits.bias_ptat(two(cold * rmin))                   # at least: equality passes
    assert limits.bias_ptat(two(cold * rmin - 0.1))
    assert not limits.bias_ptat(sweep([100 * 1.4 ** (i / 11) for i in range(12)]))
    flat = [100 * 1.4 ** (i / 11) for i in range(12)]
    flat[5] = flat[4]                                           # rises strictly: a flat step fails
    assert limits.bias_ptat(sweep(flat))


@pytest.mark.parametrize("term", ["rise", "ratio"])
def test_bias_ptat_one_corner_failing(term):
    good = [100 * 1.5 ** (i / 11) for i in range(12)]
    for c in CORNERS:
        recs = sweep(good)
        rs = [r for r in recs if r["corner"] == c]
        if term == "rise":
            rs[6]["tail_uA"] = rs[5]["tail_uA"] - 0.1
        else:
            for r in rs:
                r["tail_uA"] = 100 + r["temp_C"] / 10            # rising, but by 1.2 x only
        bad = limits.bias_ptat(recs)
        assert len(bad) == 1 and bad[0].startswith(c), bad
    assert not limits.bias_ptat(list(reversed(sweep(good))))     # order of the records does not matter


def test_bias_swing_uses_the_swing_gate():
    recs = sweep()
    assert not limits.swing(recs)
    recs[3]["swing_mV"] = 5.99 * vt_mv(recs[3]["temp_C"])
    assert len(limits.swing(recs)) == 1


# --- the placement rule (4.4): worst deviation at most bias.max_spread; rule equals the stated one --------
def rows(dev_by_count: dict) -> list:
    return [{"corner": c, "temp_C": t, "gates": n, "worst_dev": d} for c, t in GRID for n, d in dev_by_count.items()]


def _stated_rows(at_edge=False):
    """Counts 1 .. stated passing (the stated one at exactly max_spread if at_edge), the next failing."""
    n, s = spec.get("bias.gates_per_cell"), spec.get("bias.max_spread")
    return rows({1: 0.0, n // 2: s / 2, n: s if at_edge else s / 1.5, n + 8: s * 2})


def test_placement_rule_edges():
    s = spec.get("bias.max_spread")
    assert not limits.bias_placement(_stated_rows())
    assert not limits.bias_placement(_stated_rows(at_edge=True))             # at most: equality passes
    n = spec.get("bias.gates_per_cell")
    past = [dict(r, worst_dev=s + 1e-4) if r["gates"] == n else r for r in _stated_rows()]
    assert limits.placement_rule(past) < n and limits.bias_placement(past)


@pytest.mark.parametrize("sign", ["rule smaller", "rule larger"])
def test_placement_rule_one_condition_among_all_both_signs(sign):
    n, s = spec.get("bias.gates_per_cell"), spec.get("bias.max_spread")
    for k in range(len(GRID)):
        rs = _stated_rows()
        if sign == "rule smaller":           # one corner x temperature exceeds the spread at the stated count
            hit = [i for i, r in enumerate(rs) if r["gates"] == n][k]
            rs[hit]["worst_dev"] = s + 1e-4
            assert limits.placement_rule(rs) < n
        else:                                # the next count within the spread everywhere: the rule is stale
            rs = [dict(r, worst_dev=s) if r["gates"] == n + 8 else r for r in rs]
            assert limits.placement_rule(rs) > n
        assert limits.bias_placement(rs)


def test_placement_rule_order_of_rows_does_not_matter():
    rs = _stated_rows()
    assert limits.placement_rule(rs) == limits.placement_rule(list(reversed(rs))) == spec.get("bias.gates_per_cell")


# --- tap (4.4): within --------------------------------------------------------------------------------
def test_tap_edges_both_sides():
    tol, e = spec.get("tap.resistance_tolerance"), 100.0
    for r in (e * (1 - tol), e, e * (1 + tol)):
        assert not limits.tap(r, e), r
    for r in (e * (1 - tol) - 0.01, e * (1 + tol) + 0.01, 1e9):
        assert limits.tap(r, e), r
    for r in (None, "263", float("nan")):
        with pytest.raises(CannotJudge):
            limits.tap(r, e)
    with pytest.raises(CannotJudge):
        limits.tap(e, 0.0)


# --- ring (4.5): within +- ---------------------------------------------------------------------------
def ring_rec(**kw):
    r = {"cell": "cml_buf_x1", "stages": 5, "oscillates": True, "error": 0.0}
    r.update(kw)
    return r


def test_ring_margin_edges_both_signs():
    m = spec.get("ring.margin")
    for e in (-m, -m + 1e-4, 0.0, m - 1e-4, m):
        assert not limits.ring(ring_rec(error=e)), e
    for e in (-m - 1e-4, m + 1e-4):
        assert limits.ring(ring_rec(error=e)), e
    assert limits.ring(ring_rec(oscillates=False, error=None))


@pytest.mark.parametrize("damage", [{"error": None}, {"error": "0.1"}, {"error": float("nan")},
                                    {"oscillates": None}, {"oscillates": "yes"}])
def test_ring_without_or_with_garbled_fields_cannot_be_judged(damage):
    with pytest.raises(CannotJudge):
        limits.ring(ring_rec(**damage))
    with pytest.raises(CannotJudge):
        limits.ring(None)


# --- wiring resistance (4.6): the RC target -----------------------------------------------------------
def base():
    return {"conly": {"cells": {
        "cml_a": {"area_um2": 100.0, "fo1": {"A>Z": 20.0}, "nldm": {"A>Z positive": {"rise": 30.0, "fall": 25.0}}},
        "cml_b": {"area_um2": 200.0, "fo1": {"A>Z": 22.0, "B>Z": 24.0}, "nldm": {}}}}}


def now_as_base():
    return {c: {"fo1": dict(v["fo1"]), "nldm": copy.deepcopy(v["nldm"])} for c, v in base()["conly"]["cells"].items()}


def test_rc_delay_exactly_at_the_c_only_figure_passes_a_hair_above_fails():
    now = now_as_base()
    assert not rctarget.delay_misses(rctarget.rows(now, base()))
    g = 1 + spec.get("rc.delay_growth")
    for cell, kind, arc, edge in [("cml_a", "fo1", "A>Z", None), ("cml_a", "nldm", "A>Z positive", "fall"),
                                  ("cml_b", "fo1", "B>Z", None)]:
        n = now_as_base()
        ref = base()["conly"]["cells"][cell][kind][arc]
        ref = ref if edge is None else ref[edge]
        for v, ok in ((ref * g, True), (ref * g + 0.01, False)):
            if edge is None:
                n[cell][kind][arc] = v
            else:
                n[cell][kind][arc][edge] = v
            miss = rctarget.delay_misses(rctarget.rows(n, base()))
            assert (not miss) == ok and (ok or (len(miss) == 1 and cell in miss[0] and arc in miss[0])), miss


def test_rc_an_unmeasured_cell_or_arc_is_a_miss():
    n = now_as_base()
    del n["cml_b"]
    miss = rctarget.delay_misses(rctarget.rows(n, base()))
    assert len(miss) == 2 and all("cml_b" in m and "not measured" in m for m in miss)
    n = now_as_base()
    del n["cml_a"]["nldm"]["A>Z positive"]
    miss = rctarget.delay_misses(rctarget.rows(n, base()))
    assert len(miss) == 2 and all("A>Z positive" in m and "not measured" in m for m in miss)
    assert len(rctarget.delay_misses(rctarget.rows({}, base()))) == 5


def test_rc_area_growth_edges_and_an_unbuilt_cell():
    g = spec.get("rc.area_growth")
    cells = base()["conly"]["cells"]
    at = {"cml_a": 100.0 * (1 + g), "cml_b": 200.0}
    assert not rctarget.area_misses(rctarget.area_verdicts(cells, at))
    assert not rctarget.area_misses(rctarget.area_verdicts(cells, {"cml_a": 90.0, "cml_b": 200.0}))
    for cell in cells:                               # one cell a hair (the areas' 0.001 um2 step) past, the other at
        over = {c: cells[c]["area_um2"] * (1 + g) + (0.001 if c == cell else 0) for c in cells}
        miss = rctarget.area_misses(rctarget.area_verdicts(cells, over))
        assert len(miss) == 1 and cell in miss[0], miss
    miss = rctarget.area_misses(rctarget.area_verdicts(cells, {"cml_a": 100.0}))
    assert len(miss) == 1 and "cml_b" in miss[0] and "not measured" in miss[0]


@pytest.mark.parametrize("garble", ["slow", None])
def test_rc_garbled_or_empty_input(garble):
    n = now_as_base()
    n["cml_a"]["fo1"]["A>Z"] = garble
    if garble is None:
        assert any("not measured" in m for m in rctarget.delay_misses(rctarget.rows(n, base())))
    else:
        with pytest.raises(CannotJudge):
            rctarget.rows(n, base())
    with pytest.raises(CannotJudge):
        rctarget.rows(now_as_base(), {"conly": {"cells": {}}})
    with pytest.raises(CannotJudge):
        rctarget.area_verdicts({}, {})
    with pytest.raises(CannotJudge):
        rctarget.area_verdicts(base()["conly"]["cells"], {"cml_a": "105", "cml_b": 200.0})


# --- the shorted check (rc.shorted_tolerance) -----------------------------------------------------------
def shorted_pair():
    cc = {"arcs": [{"from": "A", "tpd_ps": [1000.0, 2000.0]}, {"from": "B", "tpd_ps": [1500.0, 1000.0]}],
          "swing_mV": 1000.0, "tail_uA": 1000.0}
    return cc, copy.deepcopy(cc)


def _term_setter(term):
    if term.startswith("tpd"):
        a, e = (int(x) for x in term[3:].split("_"))
        return lambda r, f: r["arcs"][a]["tpd_ps"].__setitem__(e, r["arcs"][a]["tpd_ps"][e] * f)
    return lambda r, f: r.__setitem__(term, r[term] * f)


@pytest.mark.parametrize("term", ["tpd0_0", "tpd0_1", "tpd1_0", "tpd1_1", "swing_mV", "tail_uA"])
def test_shorted_each_term_at_and_past_both_sides(term):
    tol, put = spec.get("rc.shorted_tolerance"), _term_setter(term)
    for f, ok in ((1 - tol, True), (1 + tol, True), (1 - 1.01 * tol, False), (1 + 1.01 * tol, False)):
        cc, sh = shorted_pair()
        put(sh, f)
        bad = limits.shorted(cc, sh)
        assert (not bad) == ok and (ok or len(bad) == 1), (f, bad)


def test_shorted_missing_or_garbled_arcs():
    cc, sh = shorted_pair()
    sh["arcs"].pop()
    assert limits.shorted(cc, sh)                         # an arc lost
    cc, sh = shorted_pair()
    sh["arcs"][0]["tpd_ps"].pop()
    assert limits.shorted(cc, sh)                         # an edge lost
    for damage in ({"arcs": []}, {"arcs": None}, {"swing_mV": None}, {"tail_uA": "1000"}):
        cc, sh = shorted_pair()
        (cc if "arcs" in damage else sh).update(damage)
        assert fails(limits.shorted, cc, sh), damage
    cc, sh = shorted_pair()
    sh["arcs"][1]["tpd_ps"][0] = "1500"
    assert fails(limits.shorted, cc, sh)


# --- the bench sources (levels.swing_tolerance): below ---------------------------------------------------
def test_source_swing_edges_both_signs():
    tol = spec.get("levels.swing_tolerance")
    own = 250.0
    for d in (-(tol - 0.01), 0.0, tol - 0.01):
        assert not limits.source_swing(own + d, own), d
    for d in (-tol, tol, -(tol + 0.01), tol + 0.01):          # below: equality fails
        assert limits.source_swing(own + d, own), d
    for bad in (None, "250", float("nan")):
        with pytest.raises(CannotJudge):
            limits.source_swing(bad, own)


def sources_pair(swing_mv=305.0):
    """A reference buffer's bench record and the levels measured on it, at one condition: its
    sources at the levels, its least own swing (of the two input states) 305 mV."""
    lv = {"corner": "typ", "temp_C": 125.0, "high_V": 3.290123, "swing_V": 0.3055,
          "swing_by_state_V": [0.3056, 0.305]}
    r = {"cell": "cml_buf_x1", "corner": "typ", "temp_C": 125.0, "swing_mV": swing_mv,
         "source_mV": {"high": 3290.123, "swing": 305.5}}
    return r, lv


def test_bench_sources_at_the_levels_to_the_last_digit():
    r, lv = sources_pair()
    assert not limits.bench_sources(r, lv)
    for k, d in (("high", 0.001), ("swing", -0.001), ("swing", 25.5)):      # one digit off; the PTAT source
        r, lv = sources_pair()
        r["source_mV"][k] += d
        assert len(limits.bench_sources(r, lv)) == 1, (k, d)


def test_bench_sources_swing_against_the_least_state_both_signs():
    tol = spec.get("levels.swing_tolerance")
    for d, ok in ((tol - 0.01, True), (-(tol - 0.01), True), (tol, False), (-tol, False)):
        r, lv = sources_pair(305.0 + d)
        assert (not limits.bench_sources(r, lv)) == ok, d
    r, lv = sources_pair(305.0 + tol)
    lv["swing_by_state_V"].reverse()                         # the least state, in either order
    assert limits.bench_sources(r, lv)


@pytest.mark.parametrize("damage", ["no levels", "other condition", "no source", "garbled source",
                                    "no states", "garbled state", "no levels high"])
def test_bench_sources_missing_or_garbled(damage):
    r, lv = sources_pair()
    if damage == "no levels":
        lv = None
    elif damage == "other condition":
        lv["temp_C"] = 27.0
    elif damage == "no source":
        del r["source_mV"]
    elif damage == "garbled source":
        r["source_mV"]["swing"] = "305.5"
    elif damage == "no states":
        lv["swing_by_state_V"] = []
    elif damage == "garbled state":
        lv["swing_by_state_V"][0] = None
    else:
        del lv["high_V"]
    with pytest.raises(CannotJudge):
        limits.bench_sources(r, lv)


# --- removed and garbled input, every record gate --------------------------------------------------------
def _bias_gate_recs():
    return sweep([100 * 1.5 ** (i / 11) for i in range(12)])


RECORD_GATES = {
    "swing": (limits.swing, lambda: grid(cml), ["swing_mV", "temp_C"]),
    "vce": (limits.vce, lambda: grid(cml), ["max_vce_V", "bias_max_vce_V"]),
    "function": (limits.function, lambda: grid(cml), ["function_ok"]),
    "conditions": (lambda r: limits.conditions(r, CORNERS, TEMPS), lambda: grid(cml), ["corner", "temp_C", "netlist"]),
    "cmos": (limits.cmos, lambda: grid(converter), ["swing_mV", "lv_max_V", "max_rate_MHz"]),
    "arcs": (limits.arcs, lambda: grid(cml), ["arcs", "arcs.delay_ps", "arcs.rise_ps", "arcs.fall_ps"]),
    "arcs_cmos": (limits.arcs_cmos, lambda: grid(converter), ["arcs", "arcs.delay_ps", "arcs.rise_ps", "arcs.fall_ps"]),
    "arcs_cmos_in": (limits.arcs_cmos_in, lambda: grid(cmos_in_rec),
                     ["arcs", "arcs.delay_ps", "arcs.rise_ps", "arcs.fall_ps"]),
    "cmos_in": (limits.cmos_in, lambda: grid(cmos_in_rec), ["vil_V", "vih_V"]),
    "latch": (limits.latch, lambda: grid(latch_rec), ["setup_monotonic", "setup_ps", "hold_ps", "arcs"]),
    "div2": (limits.div2, lambda: grid(div_rec), ["toggle_steps", "max_toggle_GHz", "toggle_steps.f_GHz",
                                                  "toggle_steps.ok"]),
    "bias_hand": (limits.bias_hand, _bias_gate_recs, ["tail_uA", "hand_uA"]),
    "bias_ptat": (limits.bias_ptat, _bias_gate_recs, ["corner", "temp_C", "tail_uA"]),
    "bias_placement": (limits.bias_placement, _stated_rows, ["gates", "worst_dev"]),
}
FIELD_CASES = [(g, f) for g, (_, _, fs) in RECORD_GATES.items() for f in fs]


@pytest.mark.parametrize("gate", list(RECORD_GATES))
def test_every_gate_passes_its_good_records_and_refuses_no_records(gate):
    fn, make, _ = RECORD_GATES[gate]
    assert not fn(make())
    for empty in ([], None, {}, [None], ["record"]):
        with pytest.raises(CannotJudge):
            fn(empty)


def _damage(rec: dict, path: str, value, remove: bool):
    """rec with field `path` ("key" or "list_key.inner_key", in the list's first item) removed or set."""
    if "." in path:
        outer, inner = path.split(".")
        rec, path = rec[outer][0], inner
    if remove:
        del rec[path]
    else:
        rec[path] = value


@pytest.mark.parametrize("gate,fld", FIELD_CASES)
def test_every_gate_fails_on_a_removed_field(gate, fld):
    fn, make, _ = RECORD_GATES[gate]
    recs = make()
    _damage(recs[len(recs) // 2], fld, None, remove=True)
    with pytest.raises(CannotJudge):
        fn(recs)


@pytest.mark.parametrize("gate,fld", FIELD_CASES)
@pytest.mark.parametrize("garble", ["garbled", "1.0", None, float("nan")])
def test_every_gate_fails_on_a_garbled_field(gate, fld, garble):
    fn, make, _ = RECORD_GATES[gate]
    recs = make()
    _damage(recs[len(recs) // 2], fld, garble, remove=False)
    assert fails(fn, recs)


# --- reductions, on unequal inputs in both orders --------------------------------------------------------
def _runs_for_vce():
    """Two devices, two runs: q1 worst in run B (1.5 V), q2 worst in run A (1.2 V)."""
    a = {"v(c1)": np.array([1.0, 1.1]), "v(e1)": np.array([0.1, 0.1]),
         "v(c2)": np.array([1.3, 0.9]), "v(e2)": np.array([0.1, 0.1]), "i(vmd)": np.zeros(2)}
    b = {"v(c1)": np.array([1.6, 0.5]), "v(e1)": np.array([0.1, 0.1]),
         "v(c2)": np.array([1.0, 1.0]), "v(e2)": np.array([0.0, 0.0]), "i(vmd)": np.zeros(2)}
    return a, b


@pytest.mark.parametrize("flip_devices", [False, True])
@pytest.mark.parametrize("flip_runs", [False, True])
def test_max_vce_is_the_worst_over_devices_and_runs(flip_devices, flip_runs):
    devs = [("x.q1", "c1", "e1", "npn13G2"), ("x.q2", "c2", "e2", "npn13G2")]
    a, b = _runs_for_vce()
    runs, labels = [a, b], ["A", "B"]
    if flip_devices:
        devs = devs[::-1]
    if flip_runs:
        runs, labels = runs[::-1], labels[::-1]
    vmax, where_, per = bench.max_vce(devs, runs, labels)
    assert vmax == pytest.approx(1.5) and where_ == "x.q1 (B)"
    assert per == {"x.q1": pytest.approx(1.5), "x.q2": pytest.approx(1.2)}
    for no in (([], runs, labels), (devs, [], []), (devs, runs, labels[:1])):
        with pytest.raises(ValueError):                 # nothing to take a worst of: never a pass
            bench.max_vce(*no)


@pytest.mark.parametrize("order", [1, -1])
def test_the_swing_is_the_least_over_the_dc_states(order):
    dvs = [0.30, -0.20, 0.25][::order]
    assert bench.least_swing(dvs) == 0.20
    with pytest.raises(ValueError):
        bench.least_swing([])


@pytest.mark.parametrize("order", [1, -1])
def test_static_current_is_mean_and_largest(order):
    mean, top = bench.static_current([1e-3, 3e-3, 2e-3][::order])
    assert mean == pytest.approx(2e-3) and top == 3e-3
    assert seqbench.latch_static_current([1e-3, 3e-3, 2e-3][::order]) == 3e-3


@pytest.mark.parametrize("order", [1, -1])
def test_setup_hold_boundary_from_the_latest_capture_and_the_earliest_retention(order):
    windows = [(off, off <= -2) for off in range(-15, 16)][::order]
    mono, dstar = seqbench.capture_boundary(windows)
    assert mono and dstar == -1.5                 # (max captured -2 + min retained -1) / 2
    windows = [(off, off <= 3) for off in range(-15, 16)][::order]
    assert seqbench.capture_boundary(windows) == (True, 3.5)
    mixed = [(off, off in (-3, 2)) for off in range(-15, 16)][::order]
    mono, dstar = seqbench.capture_boundary(mixed)
    assert not mono and math.isnan(dstar)
    assert seqbench.capture_boundary([(o, True) for o in range(3)])[0] is False


@pytest.mark.parametrize("order", [1, -1])
def test_highest_passing_step(order):
    s = [{"f": 10, "ok": True}, {"f": 20, "ok": True}, {"f": 30, "ok": False}, {"f": 40, "ok": True}][::order]
    assert limits.highest_passing(s, "f") == 20
    assert limits.highest_passing([{"f": 10, "ok": False}, {"f": 20, "ok": True}][::order], "f") == 0


@pytest.mark.parametrize("order", [1, -1])
def test_highest_node_voltage_over_runs_and_nodes(order):
    dc = {"v(g)": np.array([1.0]), "v(z)": np.array([1.2])}
    tr = {"v(g)": np.array([0.2, 1.31, 0.5]), "v(z)": np.array([0.0, 1.25])}
    pairs = [(dc, "g"), (dc, "z"), (tr, "g"), (tr, "z")][::order]
    assert cmosbench.highest_node_voltage(pairs) == 1.31


@pytest.mark.parametrize("order", [1, -1])
def test_breakdown_reports_the_worst_record_per_cell_and_the_worst_bias(order):
    def r(cell, t, v, b):
        return {"cell": cell, "temp_C": t, "max_vce_V": v, "bias_max_vce_V": b}
    by_cell = {"a": [r("a", -40, 1.2, 1.0), r("a", 125, 1.4, 1.1), r("a", 27, 1.3, 0.9)][::order],
               "b": [r("b", -40, 1.1, 1.3), r("b", 125, 1.0, 1.2)][::order]}
    if order < 0:
        by_cell = dict(reversed(list(by_cell.items())))
    worst, (bias, cell) = report.worst_vce(by_cell)
    assert worst["a"]["temp_C"] == 125 and worst["b"]["temp_C"] == -40
    assert cell == "b" and bias["temp_C"] == -40


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_is_the_largest_over_states_and_stored_values(order):
    keys = [("A", "P", 0), ("A", "P", 1), ("A", "N", 0), ("A", "N", 1)]
    vals = [5.0, 6.5, 7.0, 4.0]
    assert pincap.largest_per_rail(keys[::order], vals[::order]) == {"A_P": 6.5, "A_N": 7.0}
    s0, s1 = [5.0, 2.0, 3.0], [4.0, 6.0, 3.5]
    a, b = (s0, s1) if order > 0 else (s1, s0)
    assert pincap.larger_of_stored(a, b) == [5.0, 6.0, 3.5]
    with pytest.raises(ValueError):
        pincap.largest_per_rail(keys, vals[:3])


@pytest.mark.parametrize("order", [1, -1])
def test_placement_worst_deviation_is_the_largest_either_side(order):
    assert limits.worst_deviation([99.0, 103.0, 100.0][::order], 100.0) == pytest.approx(0.03)
    assert limits.worst_deviation([95.0, 103.0][::order], 100.0) == pytest.approx(0.05)
    with pytest.raises(CannotJudge):
        limits.worst_deviation([], 100.0)


@pytest.mark.parametrize("order", [1, -1])
def test_hand_ratio_range_is_least_and_greatest(order):
    recs = [{"tail_uA": t, "hand_uA": 100.0} for t in (106.9, 90.6, 100.0)][::order]
    assert limits.hand_ratio_range(recs) == (pytest.approx(0.906), pytest.approx(1.069))
    v = limits.bias_hand_verdict(recs, "x")
    assert v["ratio_min"] < v["ratio_max"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_static_power_is_the_largest_over_the_dc_states(order):
    """bench.static_current's largest (not its mean) reaches the table's power_mW, and so the
    Liberty's cell_leakage_power (docs/spec.md liberty.leakage = max)."""
    mean, top = bench.static_current([1.0e-3, 1.3e-3][::order])
    rec = {"tail_uA": round(mean * 1e6, 1), "tail_uA_max": round(top * 1e6, 1)}
    assert table.power_mW("cml_buf_x1", rec) == round(tech.VCC * 1.3, 4)
    conv = dict(rec, vdd_uA=-30.0, vdd_uA_max=-20.0)
    assert table.power_mW("cml2cmos_x1", conv) == round(tech.VCC * 1.3 + tech.VDD * -0.020, 4)
    from idring.views import liberty
    with pytest.raises(liberty.IncompleteRecord):
        table.power_mW("cml_buf_x1", {"tail_uA": 1150.0})          # no largest current: refused


# --- large-signal pin capacitance (charact/nldm.py charge_capacitance) ----------------------------
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("dc_before,dc_after", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_charge_capacitance_takes_out_the_dc_current_either_way(rising, dc_before, dc_after):
    """A rail driven through a ramp into 8 fF, with a DC (base) current that steps at the edge:
    the capacitance is 8 fF per copy whichever edge and whichever current is the larger; the
    DC current left in would move it by (I x window)/V, far more than the 0.1 % asked here."""
    import numpy as np
    from idring.charact import nldm
    C, V, copies, settle, tm, ramp = 8e-15 * 3, 0.25, 3, 150.0, 500.0, 10.0
    t = np.linspace(0.0, 1000.0, 100001)                               # ps
    u = np.clip((t - (tm - ramp / 2)) / ramp, 0.0, 1.0)
    v = (u if rising else 1 - u) * V + 3.05
    i = C * np.gradient(v, t * 1e-12) + np.where(t < tm, dc_before, dc_after)
    assert nldm.charge_capacitance(t, i, v, tm, settle, copies) == pytest.approx(8.0, rel=1e-3)


def test_charge_capacitance_of_a_rail_that_never_moved_is_an_error():
    import numpy as np
    from idring.charact import nldm, ngspice
    t = np.linspace(0.0, 1000.0, 1001)
    with pytest.raises(ngspice.SimError):
        nldm.charge_capacitance(t, np.zeros_like(t), np.full_like(t, 3.3), 500.0, 150.0, 3)


@pytest.mark.parametrize("cell,pin,want", [
    ("cml_and2_x1", "A", {"B": 1}), ("cml_and2_x1", "B", {"A": 1}),     # AND: the other input high
    ("cml_or3_x1", "B", {"A": 0, "C": 0}),                              # OR: the others low
    ("cml_aoi21_x1", "A1", {"A2": 1, "B1": 0}),
    ("cml_latch_x1", "D", {"CK": 1}), ("cml_latch_x1", "CK", {"D": 0}), ("cml_div2_x1", "CK", {}),
])
def test_a_pin_capacitance_is_measured_where_the_pin_controls_the_output(cell, pin, want):
    """The small-signal pin capacitance's context (pincap.context): the other inputs where this
    one moves the output, never simply low (cml_and2_x1's A with B low controls nothing)."""
    from idring import cells
    from idring.charact import pincap
    assert pincap.context(cell, cells.get(cell), pin) == want


# --- a CMOS input's thresholds from its DC sweep: the highest low-reading and the lowest high-reading point
@pytest.mark.parametrize("order", [1, -1])
def test_vil_is_the_highest_low_reading_input_and_vih_the_lowest_high_reading(order):
    """A sweep whose output reads low at two separate stretches (a dip back below the edge at
    0.5 V): VIL is the highest, past the dip; VIH the lowest high-reading point, before a second
    stretch. Given in either sweep order the thresholds are the same (the sweep is sorted by A;
    one not ascending after sorting, a repeated A, is refused)."""
    from idring.charact import cmosin
    a = np.array([0.0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2])
    dz = np.array([-0.3, -0.3, 0.0, -0.3, 0.0, 0.3, 0.0, 0.3, 0.3])
    vil, vih = cmosin.threshold_crossings(a[::order], dz[::order], 0.15)
    assert vil == pytest.approx(0.55) and vih == pytest.approx(0.65)


def test_vil_vih_of_a_sweep_that_never_reads_one_way():
    from idring.charact import cmosin
    a = np.linspace(0.0, 1.2, 7)
    assert cmosin.threshold_crossings(a, np.full(7, -0.3), 0.15) == (1.2, None)
    assert cmosin.threshold_crossings(a, np.full(7, 0.3), 0.15) == (None, 0.0)
    with pytest.raises(ValueError):
        cmosin.threshold_crossings(np.array([0.0, 0.6, 0.6]), np.zeros(3), 0.15)
    with pytest.raises(ValueError):
        cmosin.threshold_crossings(np.array([0.0]), np.zeros(1), 0.15)


# --- a CMOS input's DC levels against cml_buf_x1's (4.8, levels.match) -------------------------------
def _levels_rec(d_high_mV=(0.0, 0.0), d_low_mV=(0.0, 0.0), corner="typ", t=27.0):
    """A cmos2cml record whose two DC states sit the given mV off the reference's rails."""
    ref = {"corner": corner, "temp_C": t, "reference": "cml_buf_x1", "high_V": 3.299, "low_V": 3.049}
    states = [{"state": f"A={k}", "high_V": round(ref["high_V"] + dh * 1e-3, 6), "low_V": round(ref["low_V"] + dl * 1e-3, 6)}
              for k, (dh, dl) in enumerate(zip(d_high_mV, d_low_mV))]
    return cmos_in_rec(corner, t, levels_by_state=states, reference=ref)


@pytest.mark.parametrize("rail", ["high", "low"])
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_cmos_input_levels_edges_each_rail_state_and_sign(rail, state, sign):
    from idring.charact import cmosin
    lim = spec.get("levels.match")
    for d, ok in ((sign * lim, True), (sign * (lim - 0.001), True), (sign * (lim + 0.001), False)):
        off = [0.0, 0.0]
        off[state] = d
        r = _levels_rec(**{f"d_{rail}_mV": tuple(off)})
        bad = cmosin.levels_check([r])
        assert (not bad) == ok, (rail, state, d, bad)
        if not ok:
            assert len(bad) == 1 and f"A={state}" in bad[0] and rail in bad[0], bad


def test_cmos_input_levels_one_condition_failing_among_all():
    from idring.charact import cmosin
    past = spec.get("levels.match") + 0.001
    for k, (c, t) in enumerate(GRID):
        recs = [_levels_rec(corner=cc, t=tt) for cc, tt in GRID]
        recs[k] = _levels_rec(d_low_mV=(0.0, past), corner=c, t=t)
        bad = cmosin.levels_check(recs)
        assert len(bad) == 1 and where(c, t) in bad[0], bad


@pytest.mark.parametrize("damage", ["no states", "one state", "garbled level", "no reference", "other condition",
                                    "reference garbled", "not a list", "empty"])
def test_cmos_input_levels_missing_or_garbled(damage):
    from idring.charact import cmosin
    r = _levels_rec()
    if damage == "no states":
        del r["levels_by_state"]
    elif damage == "one state":
        r["levels_by_state"] = r["levels_by_state"][:1]
    elif damage == "garbled level":
        r["levels_by_state"][1]["low_V"] = "3.049"
    elif damage == "no reference":
        del r["reference"]
    elif damage == "other condition":
        r["reference"]["temp_C"] = 125.0
    elif damage == "reference garbled":
        r["reference"]["high_V"] = None
    elif damage == "not a list":
        r = "record"
    with pytest.raises(CannotJudge):
        cmosin.levels_check([] if damage == "empty" else [r])
