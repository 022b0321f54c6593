"""The list of figures not yet met (idring/unmet.py) at its edges: every figure's gate just inside
and just past each side of its limit, one item failing among many, its input removed and
garbled, and the worst values it reports on unequal inputs in both orders. Every case is a
synthetic build/ folder in tmp_path; the limits are read from docs/spec.md (idring.spec)."""
import copy
import json
import shutil
import subprocess

import pytest

from idring import cells, design, paths, spec, unmet
from idring.charact import report

FIG = {f.key: f for f in unmet.FIGURES}
CI_CORES = spec.get("ci.cores")
LO_VT, HI_VT = spec.floats("swing.band_vt")
VCE_MAX = spec.get("vce.max")
BAND = spec.get("bias.hand_band")
MARGIN = spec.get("ring.margin")
CORNERS, TEMPS = report.CI_CORNERS, report.CI_TEMPS
EPS = 1e-3                                      # "just past" / "just inside": a thousandth of the unit


def judge(build, key):
    return unmet.measure(FIG[key], build)


def write(path, value):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(value if isinstance(value, str) else json.dumps(value))
    return path


def assert_row(res, state, *words):
    """`res` is a row of the list in `state`, naming every word."""
    assert res.met is not True and res.state == state, (res.state, res)
    for w in words:
        assert w in res.measured + " " + res.why, (w, res)


# --- CI time (docs/spec.md 10) ---------------------------------------------------------------------------
CI = [("ci-time-30", "ci.goal_min"), ("ci-time-60", "ci.limit_min")]


def _run(build, **over):
    rec = dict({"seconds": 60, "cores": CI_CORES, "status": 0}, **over)
    return write(build / "ci" / "run.json", rec)


def _ci_term(term, limit):
    """(field, value at the edge, value one past it, the row it gives, a word of its reason):
    the run's time at the limit and one second more; the cores of the budget and one more."""
    if term == "seconds":
        s = spec.get(limit) * 60
        return "seconds", s, s + 1, "missed", f"over {spec.get(limit)} min"
    return "cores", CI_CORES, CI_CORES + 1, "not measured", f"more than {CI_CORES} cores"


@pytest.mark.parametrize("term", ["seconds", "cores"])
@pytest.mark.parametrize("key, limit", CI)
def test_ci_time_at_its_limit_passes_and_one_step_past_is_a_row(tmp_path, key, limit, term):
    name, edge, past, state, why = _ci_term(term, limit)
    _run(tmp_path, **{name: edge})
    assert judge(tmp_path, key).met is True
    _run(tmp_path, **{name: past})
    assert_row(judge(tmp_path, key), state, why)


@pytest.mark.parametrize("key, limit", CI)
def test_ci_time_of_a_failed_run_fails(tmp_path, key, limit):
    _run(tmp_path, seconds=spec.get(limit) * 60, status=2)
    assert_row(judge(tmp_path, key), "missed", "make test failed")


@pytest.mark.parametrize("key, limit", CI)
def test_ci_time_without_its_record_is_a_row(tmp_path, key, limit):
    assert_row(judge(tmp_path, key), "not measured", ".ci/run")


@pytest.mark.parametrize("garble", ["not json {", "[]", {"cores": 2, "status": 0}, {"seconds": 60, "status": 0},
                                    {"seconds": 60, "cores": 2}, {"seconds": "60", "cores": 2, "status": 0},
                                    {"seconds": 60, "cores": 2, "status": None}],
                         ids=["not-json", "a-list", "no-seconds", "no-cores", "no-status", "text-seconds", "null-status"])
def test_a_garbled_ci_record_cannot_be_judged(tmp_path, garble):
    write(tmp_path / "ci" / "run.json", garble)
    for key, _ in CI:
        assert_row(judge(tmp_path, key), "cannot judge")
    assert {"ci-time-30", "ci-time-60"} <= {f.key for f, _ in unmet.rows(tmp_path)}


# --- the table: swing band (4.1) and breakdown (4.2) --------------------------------------------------------
def _rec(cell, corner, t, vt=9.0, vce=1.3, bias_vce=1.2):
    return {"cell": cell, "corner": corner, "temp_C": t, "swing_mV": vt * design.vt(t) * 1e3,
            "max_vce_V": vce, "bias_max_vce_V": bias_vce, "max_vce_device": "QT", "bias_max_vce_device": "QB1"}


def _table(build, plant=None):
    """A full table (every cell of the library's table at every CI corner and temperature), the
    records passing; plant: {(cell, corner, temp): {field: value}}."""
    for cell in report.logic_cells():
        d = {c: {str(t): _rec(cell, c, t) for t in TEMPS} for c in CORNERS}
        for (pc, pcorner, pt), fields in (plant or {}).items():
            if pc == cell:
                d[pcorner][str(pt)].update(fields)
        write(build / "table" / f"{cell}.json", d)


CML = [n for n in report.logic_cells() if not cells.get(n).cmos_outputs]
CMOS = [n for n in report.logic_cells() if cells.get(n).cmos_outputs]
# one item among many: a cell in the middle of the library, at a corner and temperature
# that is neither the first nor the only one
ONE = (CML[len(CML) // 2], CORNERS[-1], TEMPS[-1])


def test_a_full_passing_table_meets_swing_and_vce(tmp_path):
    _table(tmp_path)
    assert judge(tmp_path, "swing-band").met is True
    assert judge(tmp_path, "vce-max").met is True


@pytest.mark.parametrize("vt, ok", [(LO_VT + EPS, True), (LO_VT - EPS, False), (HI_VT - EPS, True), (HI_VT + EPS, False)],
                         ids=["low-inside", "low-past", "high-inside", "high-past"])
@pytest.mark.parametrize("t", TEMPS)
def test_swing_band_edges_on_one_record_among_many(tmp_path, vt, ok, t):
    cell, corner, _ = ONE
    mv = vt * design.vt(t) * 1e3
    _table(tmp_path, {(cell, corner, t): {"swing_mV": mv}})
    res = judge(tmp_path, "swing-band")
    if ok:
        assert res.met is True, res
    else:
        assert_row(res, "missed", f"{cell} {corner} {t:g} C")
        assert res.why.count(" C: swing ") == 1         # only the planted record


def test_a_cmos_output_is_not_judged_against_the_cml_band(tmp_path):
    _table(tmp_path, {(CMOS[0], CORNERS[0], TEMPS[0]): {"swing_mV": 1100.0}})
    assert judge(tmp_path, "swing-band").met is True


@pytest.mark.parametrize("term", ["max_vce_V", "bias_max_vce_V"])
@pytest.mark.parametrize("v, ok", [(VCE_MAX - EPS, True), (VCE_MAX, False), (VCE_MAX + EPS, False)],
                         ids=["inside", "at-limit", "past"])
def test_vce_edges_on_one_record_among_many_for_each_term(tmp_path, term, v, ok):
    cell, corner, t = ONE
    _table(tmp_path, {(cell, corner, t): {term: v}})
    res = judge(tmp_path, "vce-max")
    if ok:
        assert res.met is True, res
    else:
        assert_row(res, "missed", f"{cell} {corner} {t:g} C")
        assert res.why.count("not below") == 1
    assert f"worst {v:.3f} V ({cell} {corner} {t:g} C)" in res.measured


def test_vce_of_a_cmos_cell_is_judged(tmp_path):
    _table(tmp_path, {(CMOS[0], CORNERS[0], TEMPS[0]): {"max_vce_V": VCE_MAX}})
    assert_row(judge(tmp_path, "vce-max"), "missed", CMOS[0])


@pytest.mark.parametrize("key", ["swing-band", "vce-max"])
def test_a_missing_cells_table_is_a_row_naming_it(tmp_path, key):
    _table(tmp_path)
    gone = report.logic_cells()[3]
    (tmp_path / "table" / f"{gone}.json").unlink()
    assert_row(judge(tmp_path, key), "not measured", gone)


@pytest.mark.parametrize("key", ["swing-band", "vce-max"])
def test_a_missing_condition_is_a_row_naming_it(tmp_path, key):
    _table(tmp_path)
    cell, corner, t = ONE
    p = tmp_path / "table" / f"{cell}.json"
    d = json.loads(p.read_text())
    del d[corner][str(t)]
    write(p, d)
    assert_row(judge(tmp_path, key), "not measured", f"{cell} {corner} {t:g} C")


@pytest.mark.parametrize("key", ["swing-band", "vce-max"])
def test_a_failing_record_is_missed_even_when_a_table_is_absent(tmp_path, key):
    cell, corner, t = ONE
    _table(tmp_path, {(cell, corner, t): {"swing_mV": 1.0, "max_vce_V": VCE_MAX}})
    gone = CML[0]
    (tmp_path / "table" / f"{gone}.json").unlink()
    assert_row(judge(tmp_path, key), "missed", cell, gone)


@pytest.mark.parametrize("key", ["swing-band", "vce-max"])
def test_no_table_at_all_is_not_measured(tmp_path, key):
    assert_row(judge(tmp_path, key), "not measured")


@pytest.mark.parametrize("key, garble", [
    ("swing-band", "not json"), ("vce-max", "not json"),
    ("swing-band", {"swing_mV": None}), ("swing-band", {"swing_mV": "150"}),
    ("vce-max", {"max_vce_V": None}), ("vce-max", {"bias_max_vce_V": "1.2"}),
    ("swing-band", []), ("vce-max", {"typ": []})])
def test_a_garbled_table_cannot_be_judged(tmp_path, key, garble):
    cell, corner, t = ONE
    if isinstance(garble, dict) and all(k in ("swing_mV", "max_vce_V", "bias_max_vce_V") for k in garble):
        _table(tmp_path, {(cell, corner, t): garble})
    else:
        _table(tmp_path)
        write(tmp_path / "table" / f"{cell}.json", garble)
    assert_row(judge(tmp_path, key), "cannot judge")


def test_a_record_without_its_field_cannot_be_judged(tmp_path):
    cell, corner, t = ONE
    _table(tmp_path)
    p = tmp_path / "table" / f"{cell}.json"
    d = json.loads(p.read_text())
    del d[corner][str(t)]["swing_mV"], d[corner][str(t)]["max_vce_V"]
    write(p, d)
    assert_row(judge(tmp_path, "swing-band"), "cannot judge", "swing_mV")
    assert_row(judge(tmp_path, "vce-max"), "cannot judge", "max_vce_V")


# --- reductions that the list reports ------------------------------------------------------------------------
def test_vt_range_is_least_then_greatest_in_both_orders():
    a, b = _rec("cml_buf_x1", "typ", 27.0, vt=7.0), _rec("cml_buf_x1", "typ", 125.0, vt=11.0)
    for recs in ([a, b], [b, a]):
        lo, hi = unmet.vt_range(recs)
        assert lo == pytest.approx(7.0) and hi == pytest.approx(11.0)


@pytest.mark.parametrize("term", ["max_vce_V", "bias_max_vce_V"])
def test_worst_vce_is_the_greatest_in_both_orders(term):
    a = _rec("cml_buf_x1", "typ", 27.0, vce=1.1, bias_vce=1.0)
    b = dict(_rec("cml_and2_x1", "slow", 125.0, vce=1.1, bias_vce=1.0), **{term: 1.45})
    for recs in ([a, b], [b, a]):
        v, worst = unmet.worst_vce(recs)
        assert v == 1.45 and worst["cell"] == "cml_and2_x1"


def test_the_swing_row_reports_least_and_greatest_in_both_orders(tmp_path):
    first, last = CML[0], CML[-1]
    for lo_cell, hi_cell in ((first, last), (last, first)):
        _table(tmp_path, {(lo_cell, CORNERS[0], TEMPS[0]): {"swing_mV": 7.0 * design.vt(TEMPS[0]) * 1e3},
                          (hi_cell, CORNERS[-1], TEMPS[-1]): {"swing_mV": 11.0 * design.vt(TEMPS[-1]) * 1e3}})
        assert judge(tmp_path, "swing-band").measured.startswith("7.00 to 11.00 VT")


def test_worst_rc_ratio_is_the_greatest_in_both_orders():
    a = {"cell": "a", "now_ps": 10.0, "conly_ps": 10.0}         # 1.0 x
    b = {"cell": "b", "now_ps": 12.0, "conly_ps": 10.0}         # 1.2 x
    c = {"cell": "c", "now_ps": None, "conly_ps": 1.0}          # not measured: not a ratio
    for rows in ([a, b, c], [c, b, a]):
        assert unmet.worst_ratio(rows)["cell"] == "b"


# --- bias against its hand value (4.4) ----------------------------------------------------------------------
SWEEP_TEMPS = [min(TEMPS) + 5.0 * k for k in range(int((max(TEMPS) - min(TEMPS)) / 5) + 1)]


def _sweep(build, plant=None, corners=CORNERS, temps=SWEEP_TEMPS):
    recs = [{"corner": c, "temp_C": t, "tail_uA": 100.0, "hand_uA": 100.0} for c in corners for t in temps]
    for r in recs:
        r.update((plant or {}).get((r["corner"], r["temp_C"]), {}))
    write(build / unmet.BIAS_SWEEP, recs)
    return recs


def test_a_sweep_within_the_band_meets_bias_hand(tmp_path):
    _sweep(tmp_path)
    assert judge(tmp_path, "bias-hand").met is True


@pytest.mark.parametrize("ratio, ok", [(1 - BAND + EPS, True), (1 - BAND - EPS, False),
                                       (1 + BAND - EPS, True), (1 + BAND + EPS, False)],
                         ids=["low-inside", "low-past", "high-inside", "high-past"])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("t", [min(TEMPS), max(TEMPS)])
def test_bias_hand_edges_on_one_record_among_many(tmp_path, ratio, ok, corner, t):
    _sweep(tmp_path, {(corner, t): {"tail_uA": 100.0 * ratio}})
    res = judge(tmp_path, "bias-hand")
    if ok:
        assert res.met is True, res
    else:
        assert_row(res, "missed", f"{corner} {t:g} C")
        assert res.why.count("outside 1 +-") == 1


def test_todays_bias_figures_are_a_missed_row(tmp_path):
    """reports/bias.md: 0.906 of the hand value at 125 C, 1.069 at slow -40 C."""
    _sweep(tmp_path, {("typ", max(TEMPS)): {"tail_uA": 90.6}, ("slow", min(TEMPS)): {"tail_uA": 106.9}})
    res = judge(tmp_path, "bias-hand")
    assert_row(res, "missed", "0.906 to 1.069")
    assert "bias-hand (missed) | docs/spec.md 4.4 |" in unmet.text(tmp_path)


def test_the_bias_row_reports_least_and_greatest_in_both_orders(tmp_path):
    for lo_at, hi_at in ((("typ", -40.0), ("slow", 125.0)), (("slow", 125.0), ("typ", -40.0))):
        _sweep(tmp_path, {lo_at: {"tail_uA": 97.0}, hi_at: {"tail_uA": 102.0}})
        assert judge(tmp_path, "bias-hand").measured.startswith("0.970 to 1.020")


def test_a_sweep_without_a_corner_or_an_end_temperature_is_a_row(tmp_path):
    _sweep(tmp_path, corners=CORNERS[:1])
    assert_row(judge(tmp_path, "bias-hand"), "not measured", f"{CORNERS[-1]} {min(TEMPS):g} C")
    _sweep(tmp_path, temps=SWEEP_TEMPS[:-1])
    assert_row(judge(tmp_path, "bias-hand"), "not measured", f"{CORNERS[0]} {max(TEMPS):g} C")


def test_a_missing_sweep_is_not_measured(tmp_path):
    assert_row(judge(tmp_path, "bias-hand"), "not measured", "bias_sweep.json")


@pytest.mark.parametrize("garble", ["not json", [], {"x": 1}, [1, 2],
                                    [{"corner": "typ", "temp_C": 27.0, "hand_uA": 100.0}],
                                    [{"corner": "typ", "temp_C": 27.0, "tail_uA": 100.0, "hand_uA": 0.0}],
                                    [{"corner": "typ", "temp_C": 27.0, "tail_uA": "100", "hand_uA": 100.0}]],
                         ids=["not-json", "empty", "no-records", "not-records", "no-tail", "zero-hand", "text-tail"])
def test_a_garbled_sweep_cannot_be_judged(tmp_path, garble):
    write(tmp_path / unmet.BIAS_SWEEP, garble)
    assert_row(judge(tmp_path, "bias-hand"), "cannot judge")


# --- ring (4.5) --------------------------------------------------------------------------------------------
def _ring(build, **over):
    from idring.charact import ring
    rec = dict({"cell": "cml_buf_x1", "stages": 5, "oscillates": True, "freq_GHz": 33.0,
                "expected_GHz": 32.0, "error": 0.03}, **over)
    return write(ring.record_path("cml_buf_x1", "typ", 27.0, build=build), rec)


@pytest.mark.parametrize("error, ok", [(MARGIN, True), (MARGIN + EPS, False), (-MARGIN, True), (-MARGIN - EPS, False)],
                         ids=["high-at", "high-past", "low-at", "low-past"])
def test_ring_margin_edges(tmp_path, error, ok):
    _ring(tmp_path, error=error)
    res = judge(tmp_path, "ring-margin")
    assert res.met is ok, res
    if not ok:
        assert res.state == "missed"


def test_a_ring_that_does_not_oscillate_is_missed(tmp_path):
    _ring(tmp_path, oscillates=False, error=None)
    assert_row(judge(tmp_path, "ring-margin"), "missed", "no oscillation")


def test_a_missing_ring_record_is_not_measured(tmp_path):
    assert_row(judge(tmp_path, "ring-margin"), "not measured")


@pytest.mark.parametrize("garble", [{"error": None}, {"error": "0.1"}, {"oscillates": None}, {"oscillates": "yes"}])
def test_a_garbled_ring_record_cannot_be_judged(tmp_path, garble):
    _ring(tmp_path, **garble)
    assert_row(judge(tmp_path, "ring-margin"), "cannot judge")


def test_a_ring_record_that_is_not_json_cannot_be_judged(tmp_path):
    write(_ring(tmp_path), "{")
    assert_row(judge(tmp_path, "ring-margin"), "cannot judge")


# --- kit sign-off (6) ----------------------------------------------------------------------------------------
def _checks():
    out = []
    for n in cells.names():
        out.append({"check": "drc", "target": n, "ok": True, "detail": "clean"})
        if cells.get(n).has_devices:
            out.append({"check": "lvs", "target": n, "ok": True, "detail": "Match"})
        out += [{"check": k, "target": n, "ok": True, "detail": "ok"} for k in ("template", "kit-xor", "cuts")]
        if cells.get(n).tap == "tapless":
            out.append({"check": "drc", "target": f"{n}_between_taps", "ok": True, "detail": "clean"})
    out += [{"check": "drc", "target": f"abutment_array_{k}", "ok": True, "detail": "clean"} for k in range(4)]
    return out


@pytest.mark.parametrize("drop", ["template", "kit-xor", "between_taps", "abutment_array"])
def test_a_signoff_without_a_template_xor_sandwich_or_array_verdict_is_a_row(tmp_path, drop):
    """Each kind the kit-signoff figure needs, removed from an otherwise full sign-off."""
    checks = [c for c in _checks() if c["check"] != drop and drop not in c["target"]]
    _signoff(tmp_path, checks)
    assert_row(judge(tmp_path, "kit-signoff"), "not measured")


def test_the_cut_rule_is_a_figure_of_its_own(tmp_path):
    """One cell short of cuts among the library: layout-cuts is missed naming it, while the kit's
    verdicts stay met; the cut verdict of one cell removed: not measured, naming it."""
    checks = _checks()
    one = next(c for c in checks if c["check"] == "cuts" and c["target"] == "cml_aoi21_x1")
    one.update(ok=False, detail="1 vias short: Via1 at (1, 2)")
    _signoff(tmp_path, checks)
    assert judge(tmp_path, "kit-signoff").met is True
    r = judge(tmp_path, "layout-cuts")
    assert r.met is False and "cml_aoi21_x1" in r.why and "1 failing" in r.measured
    _signoff(tmp_path, [c for c in _checks() if not (c["check"] == "cuts" and c["target"] == "cml_tap")])
    r = judge(tmp_path, "layout-cuts")
    assert r.met is None and "cml_tap" in r.measured
    _signoff(tmp_path, _checks())
    assert judge(tmp_path, "layout-cuts").met is True


def _signoff(build, checks):
    write(build / "signoff" / "results.json", {"checks": checks})


def test_a_full_passing_signoff_is_met(tmp_path):
    _signoff(tmp_path, _checks())
    assert judge(tmp_path, "kit-signoff").met is True


def test_a_signoff_without_verdicts_is_not_met(tmp_path):
    _signoff(tmp_path, [])
    assert_row(judge(tmp_path, "kit-signoff"), "cannot judge")
    assert "kit-signoff" in {f.key for f, _ in unmet.rows(tmp_path)}


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_a_signoff_missing_a_cells_verdict_is_a_row_naming_it(tmp_path, check):
    name = "cml_aoi21_x1"
    _signoff(tmp_path, [c for c in _checks() if (c["check"], c["target"]) != (check, name)])
    assert_row(judge(tmp_path, "kit-signoff"), "not measured", f"kit {check.upper()} of {name}")


def test_a_signoff_of_part_of_the_library_is_a_row(tmp_path):
    gone = cells.names()[-1]
    _signoff(tmp_path, [c for c in _checks() if c["target"] != gone])
    assert_row(judge(tmp_path, "kit-signoff"), "not measured", gone)


def test_a_signoff_without_fault_copies_is_met(tmp_path):
    """The damaged copies are the fixed list of docs/faults.md, each a figure of its own: the
    sign-off no longer runs them, and every check it does run is still required."""
    _signoff(tmp_path, [c for c in _checks() if not c["check"].endswith("-fault")])
    assert judge(tmp_path, "kit-signoff").met is True
    assert set(unmet.KIT_CHECKS) == {"drc", "lvs", "template", "kit-xor"}


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_one_failing_verdict_among_many_is_missed(tmp_path, check):
    checks = _checks()
    one = [c for c in checks if c["check"] == check][-1]
    one.update(ok=False, detail="planted")
    _signoff(tmp_path, checks)
    res = judge(tmp_path, "kit-signoff")
    assert_row(res, "missed", f"{check} {one['target']}: planted")
    assert "1 failing" in res.measured


def test_a_kit_run_that_could_not_judge_is_a_row(tmp_path):
    """signoff/run.py records a kit run that cannot judge as a failing check marked cannot_judge."""
    checks = _checks()
    one = [c for c in checks if c["check"] == "lvs"][3]
    one.update(ok=False, detail="cannot judge: no report", cannot_judge=True)
    _signoff(tmp_path, checks)
    assert_row(judge(tmp_path, "kit-signoff"), "cannot judge", f"lvs {one['target']}: cannot judge: no report")
    [c for c in checks if c["check"] == "drc"][0].update(ok=False, detail="planted")
    _signoff(tmp_path, checks)
    assert_row(judge(tmp_path, "kit-signoff"), "missed", "planted", "no report")


def test_a_missing_signoff_is_not_measured(tmp_path):
    assert_row(judge(tmp_path, "kit-signoff"), "not measured")


@pytest.mark.parametrize("garble", ["not json", {"cells": {}}, {"checks": {}}, {"checks": [1]},
                                    "drop-ok", "text-ok", "drop-target"])
def test_a_garbled_signoff_cannot_be_judged(tmp_path, garble):
    if garble in ("drop-ok", "text-ok", "drop-target"):
        checks = _checks()
        kit = [c for c in checks if c["check"] in unmet.KIT_CHECKS]
        c = kit[len(kit) // 2]                   # a verdict the figure reads
        if garble == "drop-ok":
            del c["ok"]
        elif garble == "text-ok":
            c["ok"] = "true"
        else:
            del c["target"]
        _signoff(tmp_path, checks)
    else:
        write(tmp_path / "signoff" / "results.json", garble)
    assert_row(judge(tmp_path, "kit-signoff"), "cannot judge")


# --- structures (7) ----------------------------------------------------------------------------------------
def _structures(build, plant=None):
    from idring.place import signoff as psignoff
    for case in sorted((paths.ROOT / "tests" / "cases").glob("*.yaml")):
        rec = {k: {"ok": True, "detail": "ok"} for k in psignoff.CHECKS}
        rec.update((plant or {}).get(case.stem, {}))
        write(psignoff.record_path(case.stem, build=build), rec)


CASES = sorted(p.stem for p in (paths.ROOT / "tests" / "cases").glob("*.yaml"))


def test_structures_all_passing_are_met(tmp_path):
    _structures(tmp_path)
    assert judge(tmp_path, "structures").met is True


@pytest.mark.parametrize("check", ["z3 proof", "networkx trace", "kit DRC", "kit LVS"])
def test_one_failing_structure_check_among_many_is_missed(tmp_path, check):
    _structures(tmp_path, {CASES[-1]: {check: {"ok": False, "detail": "planted"}}})
    res = judge(tmp_path, "structures")
    assert_row(res, "missed", f"{CASES[-1]} {check}: planted")
    assert "1 failing" in res.measured


def test_a_missing_structure_record_is_not_measured(tmp_path):
    from idring.place import signoff as psignoff
    _structures(tmp_path)
    psignoff.record_path(CASES[0], build=tmp_path).unlink()
    assert_row(judge(tmp_path, "structures"), "not measured", CASES[0])


@pytest.mark.parametrize("garble", ["not json", "drop-check", "drop-ok", "text-ok"])
def test_a_garbled_structure_record_cannot_be_judged(tmp_path, garble):
    from idring.place import signoff as psignoff
    _structures(tmp_path)
    p = psignoff.record_path(CASES[0], build=tmp_path)
    rec = json.loads(p.read_text())
    if garble == "drop-check":
        del rec["kit LVS"]
    elif garble == "drop-ok":
        del rec["kit DRC"]["ok"]
    elif garble == "text-ok":
        rec["z3 proof"]["ok"] = "yes"
    write(p, "{" if garble == "not json" else rec)
    assert_row(judge(tmp_path, "structures"), "cannot judge", CASES[0])


# --- rc target (4.6): its input garbled --------------------------------------------------------------------
def test_a_garbled_table_cannot_be_judged_for_the_rc_target(tmp_path):
    write(tmp_path / "table" / "cml_buf_x1.json", "not json")
    assert_row(judge(tmp_path, "rc-delay"), "cannot judge")


# --- the list as a whole ---------------------------------------------------------------------------------------
def test_a_crashing_reading_is_a_row_and_hides_no_other_figure(tmp_path, monkeypatch):
    def crash(build):
        raise ZeroDivisionError("planted")
    fig = unmet.Figure("planted", "ci.goal_min", "a figure whose reading crashes", crash)
    res = unmet.measure(fig, tmp_path)
    assert_row(res, "cannot judge", "ZeroDivisionError", "planted")
    monkeypatch.setattr(unmet, "HOT_REPORT", tmp_path / "hot.json")
    write(tmp_path / "ci" / "run.json", "{")
    text = unmet.text(tmp_path)
    committed = {k for k, row in unmet.mission_rows() if not row["value"].startswith("build/")}
    for f in unmet.FIGURES:                      # every figure is listed, the garbled one as such
        if f.key not in committed:               # (the committed views are read from the tree)
            assert f"| {f.key} (" in text
    assert "| ci-time-30 (cannot judge) |" in text


def test_stated_in_names_the_spec_section_of_the_figures_key():
    for f in unmet.FIGURES:
        if f.stated_in:                          # a fault of docs/faults.md: no docs/spec.md key
            assert f.source == f.stated_in == "docs/faults.md" and not f.spec_key
            continue
        assert f.source == f"docs/spec.md {unmet.section_of(f.spec_key)}"
        assert "issue" not in f.source + f.target
    assert unmet.section_of("ci.limit_min") == "10" and unmet.section_of("swing.band_vt") == "4.1"
    with pytest.raises(spec.SpecError):
        unmet.section_of("no.such_key")


# --- release (docs/spec.md 10: a release is cut from a tree where every figure is met) -----------------------
def _git(repo, *args):
    return subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=True)


def test_release_refuses_on_a_row(tmp_path):
    why = unmet.release_refusal(build=tmp_path, root=paths.ROOT)
    assert "not met" in why and "bias-hand" in why


def test_release_refuses_on_a_dirty_tree_and_passes_a_clean_one(tmp_path, monkeypatch):
    monkeypatch.setattr(unmet, "rows", lambda build=None: [])          # every figure met
    repo = tmp_path / "repo"
    repo.mkdir()
    assert _git(repo, "init", "-q").returncode == 0
    assert unmet.release_refusal(root=repo) == ""                     # an empty clean repository
    (repo / "changed.txt").write_text("x")
    assert "uncommitted changes" in unmet.release_refusal(root=repo)


def test_release_refuses_when_git_cannot_tell(tmp_path, monkeypatch):
    monkeypatch.setattr(unmet, "rows", lambda build=None: [])
    assert "not known" in unmet.release_refusal(root=tmp_path / "no_repository")


def test_release_refuses_when_the_list_cannot_be_computed(tmp_path, monkeypatch):
    def broken(build=None):
        raise RuntimeError("planted")
    monkeypatch.setattr(unmet, "rows", broken)
    assert "cannot be computed" in unmet.release_refusal(build=tmp_path, root=paths.ROOT)


def test_release_refuses_on_a_garbled_record(tmp_path):
    write(tmp_path / "ci" / "run.json", "{")
    assert "ci-time-30 (docs/spec.md 10, cannot judge)" in unmet.release_refusal(build=tmp_path, root=paths.ROOT)


# --- .ci/list: .ci/run's last step, on a copy with a stub idring ---------------------------------------------
STUB = """#!/usr/bin/env bash
# A deliberate test bug: a stub of idring for a copy of .ci/ in a temporary tree. `unmet`
# {unmet}; .ci/list must exit non-zero when the list cannot be written.
case "$1" in
  profile) echo "profile printed";;
  unmet) {body};;
esac
"""
WORKS = ('works', 'echo "| list printed |"; exit 0')
CRASHES = ('crashes', 'echo "Traceback: ZeroDivisionError (planted)" >&2; exit 1')


def _tree(tmp_path, unmet_step, make_status=0):
    """A copy of .ci/run and .ci/list in tmp_path, a stub idring in its .venv and a stub make
    on PATH that exits make_status at once (the real make test takes 50 min)."""
    root = tmp_path / "tree"
    (root / ".ci").mkdir(parents=True)
    for f in ("run", "list"):
        shutil.copy2(paths.ROOT / ".ci" / f, root / ".ci" / f)
    if unmet_step:
        what, body = unmet_step
        stub = root / ".venv" / "bin" / "idring"
        write(stub, STUB.format(unmet=what, body=body)).chmod(0o755)
    bin_ = tmp_path / "bin"
    write(bin_ / "make", f"#!/bin/sh\n# a stub of make for a copy of .ci/run\nexit {make_status}\n").chmod(0o755)
    import os
    env = dict(os.environ, PATH=f"{bin_}:{os.environ['PATH']}")
    return root, env


def _ci(root, env, script):
    return subprocess.run([str(root / ".ci" / script)], capture_output=True, text=True, env=env, cwd=root)


def test_ci_list_passes_when_the_list_is_written(tmp_path):
    root, env = _tree(tmp_path, WORKS)
    p = _ci(root, env, "list")
    assert p.returncode == 0 and "list printed" in p.stdout and "profile printed" in p.stdout, p


def test_ci_list_fails_when_idring_unmet_crashes_and_still_prints_the_profile(tmp_path):
    root, env = _tree(tmp_path, CRASHES)
    p = _ci(root, env, "list")
    assert p.returncode != 0 and "profile printed" in p.stdout
    assert "could not be written" in p.stderr


def test_ci_list_fails_without_a_venv(tmp_path):
    root, env = _tree(tmp_path, None)
    assert _ci(root, env, "list").returncode != 0


@pytest.mark.parametrize("make_status, step, expect", [(0, WORKS, 0), (2, WORKS, 2), (0, CRASHES, 1), (2, CRASHES, 2)],
                         ids=["passed-listed", "failed-listed", "passed-no-list", "failed-no-list"])
def test_ci_run_fails_on_a_failed_test_or_an_unwritten_list(tmp_path, make_status, step, expect):
    root, env = _tree(tmp_path, step, make_status)
    p = _ci(root, env, "run")
    assert p.returncode == expect, (p.stdout, p.stderr)
    assert f"make test exited {make_status}" in p.stdout and "profile printed" in p.stdout
    rec = json.loads((root / "build" / "ci" / "run.json").read_text())
    assert rec["status"] == make_status


# --- the converter's VDD draw (docs/spec.md 4.2 cmos.vdd_current_min) ----------------------------
def _cmos_rec(corner, t, i):
    return {"cell": "cml2cmos_x1", "corner": corner, "temp_C": t, "vdd_uA_min": i}


@pytest.mark.parametrize("i,met", [(0.0, True), (0.1, True), (-0.1, False)])
def test_vdd_draw_at_its_limit_on_one_record_among_many(i, met):
    from idring.charact import limits
    least = spec.get("cmos.vdd_current_min")
    recs = [_cmos_rec(c, t, least + 50.0) for c in ("typ", "slow") for t in (-40.0, 27.0, 125.0)]
    recs[4]["vdd_uA_min"] = least + i
    bad = limits.vdd_draw(recs)
    assert (not bad) is met and (met or (len(bad) == 1 and "slow 27 C" in bad[0])), bad


@pytest.mark.parametrize("rec", [{"cell": "cml2cmos_x1", "corner": "typ", "temp_C": 27.0},
                                 _cmos_rec("typ", 27.0, "garbled"), _cmos_rec("typ", 27.0, None)])
def test_vdd_draw_without_or_with_a_garbled_field_cannot_pass(rec):
    from idring.charact import limits
    from idring.verdict import CannotJudge
    try:
        assert limits.vdd_draw([rec]) != []
    except CannotJudge:
        pass
    with pytest.raises(CannotJudge):
        limits.vdd_draw([])


def test_the_least_vdd_current_is_the_least_in_both_orders():
    a, b = _cmos_rec("typ", 27.0, -3.0), _cmos_rec("slow", 27.0, 5.0)
    assert unmet.least_vdd([a, b]) == (-3.0, a) and unmet.least_vdd([b, a]) == (-3.0, a)


# --- a CMOS input: VIL/VIH and its levels against cml_buf_x1's (docs/spec.md 4.8) -------------------
CMOS_IN = [n for n in report.logic_cells() if cells.get(n).cmos_inputs]
VDD = spec.get("supply.vdd")


def _cmos_in_rec(cell, corner, t, **over):
    ref = {"corner": corner, "temp_C": t, "reference": "cml_buf_x1", "high_V": 3.299, "low_V": 3.049}
    r = {"cell": cell, "corner": corner, "temp_C": t, "vil_V": 0.45 * VDD, "vih_V": 0.55 * VDD, "reference": ref,
         "levels_by_state": [{"state": f"A={k}", "high_V": 3.299, "low_V": 3.049} for k in (0, 1)]}
    r.update(copy.deepcopy(over))
    return r


def _cmos_in_table(build, plant=None):
    """Every CMOS-input cell's table at every CI corner and temperature, passing; plant:
    {(corner, temp): {field: value}}."""
    for cell in CMOS_IN:
        write(build / "table" / f"{cell}.json",
              {c: {str(t): _cmos_in_rec(cell, c, t, **(plant or {}).get((c, t), {})) for t in TEMPS} for c in CORNERS})


def _low_state(mv):
    return [{"state": "A=0", "high_V": 3.299, "low_V": 3.049}, {"state": "A=1", "high_V": 3.299, "low_V": round(3.049 + mv * 1e-3, 6)}]


@pytest.mark.parametrize("fields, ok", [
    ({"vil_V": spec.get("cmos_in.vil") * VDD}, True), ({"vil_V": spec.get("cmos_in.vil") * VDD - EPS}, False),
    ({"vih_V": spec.get("cmos_in.vih") * VDD}, True), ({"vih_V": spec.get("cmos_in.vih") * VDD + EPS}, False),
    ({"levels_by_state": _low_state(spec.get("levels.match"))}, True),
    ({"levels_by_state": _low_state(-spec.get("levels.match") - EPS)}, False)],
    ids=["vil-at", "vil-past", "vih-at", "vih-past", "level-at", "level-past"])
def test_cmos_input_edges_on_one_record_among_many(tmp_path, fields, ok):
    assert CMOS_IN, "no CMOS-input cell in the library"
    corner, t = CORNERS[-1], TEMPS[1]
    _cmos_in_table(tmp_path, {(corner, t): fields})
    res = judge(tmp_path, "cmos-input")
    if ok:
        assert res.met is True, res
    else:
        assert_row(res, "missed", f"{CMOS_IN[0]} {corner} {t:g} C")


def test_cmos_input_without_its_table_or_a_condition_is_a_row(tmp_path):
    assert judge(tmp_path, "cmos-input").state == "not measured"
    _cmos_in_table(tmp_path)
    d = json.loads((tmp_path / "table" / f"{CMOS_IN[0]}.json").read_text())
    del d[CORNERS[0]][str(TEMPS[0])]
    write(tmp_path / "table" / f"{CMOS_IN[0]}.json", d)
    assert_row(judge(tmp_path, "cmos-input"), "not measured", f"{CMOS_IN[0]} {CORNERS[0]} {TEMPS[0]:g} C")


@pytest.mark.parametrize("garble", [{"vil_V": "0.5"}, {"reference": None}, {"levels_by_state": "3.3"}])
def test_a_garbled_cmos_input_record_cannot_be_judged(tmp_path, garble):
    _cmos_in_table(tmp_path, {(CORNERS[0], TEMPS[0]): garble})
    assert_row(judge(tmp_path, "cmos-input"), "cannot judge")
