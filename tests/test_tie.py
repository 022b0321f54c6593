"""The tie cells (docs/spec.md 4.8): their DC test on the session's records (idring/charact/
tiebench.py, run by `idring table`), their views against a regeneration, the fault of their two
outputs exchanged (a copy, tests/faults/tie_outputs_swapped.patch), the opposite-start check
shown to find a second state where one exists, and the level-match gate (idring/charact/
levelmatch.py), the opposite-start gate and the list's tie figure at their edges on synthetic
records (just inside and just past each side of each rail, one rail failing while the other
passes, one record among many, a missing or garbled record, the worst difference in both orders).

The levels against the family buffer (levels.match) are asserted on the session's records at
every CI condition: the high side of each tie is sized for the tie.fanout receivers' base
currents (docs/spec.md 4.8); the list's row tie-levels (unmet.py) judges the same records.
"""
import copy
import json
import math

import pytest

from faults import record, tree
from idring import cells, design, paths, spec, unmet
from idring.charact import levelmatch, levels, limits, ngspice, sim, tiebench
from idring.signoff import lvs
from idring.verdict import CannotJudge
from idring.views import datasheet, liberty, verilog, textcmp
from conftest import CORNERS, TEMPS

TIES = tiebench.ties()
LIMIT = spec.get("levels.match")
EPS = 0.001                       # mV: the records' resolution (1 uV)


def fails(gate, *args) -> bool:
    """The gate refuses its input: a failure listed, or CannotJudge."""
    try:
        return bool(gate(*args))
    except CannotJudge:
        return True


def test_the_library_has_a_cml_and_an_ecl_tie():
    assert TIES == ["cml_tie_x1", "ecl_tie_x1"]


# --- the session's records ------------------------------------------------------------------------
def _recs(table_data, name):
    return [r for c in table_data[name].values() for r in c.values()]


@pytest.mark.parametrize("name", TIES)
def test_tie_simulated_at_every_ci_condition(table_data, name):
    bad = limits.conditions(_recs(table_data, name), CORNERS, TEMPS)
    assert not bad, bad


@pytest.mark.parametrize("name", TIES)
def test_tie_outputs_match_its_verilog_constant(table_data, name):
    bad = limits.function(_recs(table_data, name))
    assert not bad, bad


@pytest.mark.parametrize("name", TIES)
def test_tie_swing_in_band_and_every_npn_below_vce_max(table_data, name):
    recs = _recs(table_data, name)
    bad = limits.swing(recs) + limits.vce(recs)
    assert not bad, bad


@pytest.mark.parametrize("name", TIES)
def test_tie_rests_in_one_state_from_either_start(table_data, name):
    bad = tiebench.settled(_recs(table_data, name))
    assert not bad, bad


@pytest.mark.parametrize("name", TIES)
def test_tie_levels_match_the_family_buffer(table_data, name):
    """Each record's levels set against the buffer's own record of its condition (levels.py),
    each rail within levels.match; the list's row tie-levels judges them."""
    recs = _recs(table_data, name)
    level = cells.get(name).level
    for r in recs:
        ref = levels.measure(r["corner"], r["temp_C"], level)
        assert r["reference"]["reference"] == tiebench.RECEIVER[level]
        assert (r["reference"]["high_V"], r["reference"]["low_V"]) == (ref["high_V"], ref["low_V"])
        assert r["diff_mV"] == levelmatch.diffs_mV(r["levels"], r["reference"])
    bad = levelmatch.check(recs)
    assert not bad, bad
    assert unmet.measure(next(f for f in unmet.FIGURES if f.key == "tie-levels"), paths.BUILD).met is not None


# --- the high side sized for the receivers (docs/spec.md 4.8) ---------------------------------------
def test_cml_tie_high_load_is_a_quarter_of_the_buffers_rl_and_one_the_kit_draws():
    from idring import devices
    from idring.cells import tie
    circ = tie.cml_tie(1)
    by_net = {ld.net: ld for ld in circ.loads}
    rl = devices.rppd_value(*design.load_resistor(1))
    hi = by_net["Z_P"]
    assert (by_net["Z_N"].w, by_net["Z_N"].l) == design.load_resistor(1)         # the low rail: the buffer's RL
    assert abs(devices.rppd_value(hi.w, hi.l) / (rl / 4) - 1) < 0.005, (hi, rl)        # docs/spec.md 4.8
    assert hi.l >= devices.rppd_min_length() == 0.5                               # Rppd.e: SalBlock length 0.50


def test_ecl_tie_high_rail_is_copies_of_the_buffers_follower_each_with_its_own_source():
    from idring.cells import tie
    from idring.cells.parts import follower
    row = tie.ecl_tie(1).row
    buf = follower("yp", "Z_P", 1)
    drivers = [it for it in row if getattr(it, "e", None) == "Z_P"]
    assert len(drivers) == tie.HIGH_FOLLOWER == 2
    k = row.index(drivers[1])
    copies = [row[k - len(buf):k], row[k:k + len(buf)]]
    for c in copies:        # the same devices as the buffer's follower, nets apart from their own source's
        assert [(type(a), getattr(a, "nx", None), getattr(a, "w", None), getattr(a, "l", None)) for a in c] == \
            [(type(a), getattr(a, "nx", None), getattr(a, "w", None), getattr(a, "l", None)) for a in buf]
    own = [{it.e for it in c if hasattr(it, "e")} - {"Z_P"} for c in copies]      # each source's own nodes
    assert own[0] and own[1] and not own[0] & own[1], own


# --- the views -------------------------------------------------------------------------------------
def _rows_dropped(text, keep):
    return "".join(ln for ln in text.splitlines(keepends=True)
                   if not (ln.startswith("| ") and ln.split("|")[1].strip() in ("typ", "slow", "fast")
                           and ln.split("|")[1].strip() not in keep))


@pytest.mark.parametrize("name", TIES)
def test_committed_tie_verilog_and_datasheet_equal_regenerated(table_data, name, tmp_path):
    corner, temp = verilog.SPECIFY_CONDITION
    diff = textcmp.differences(verilog.path(name).read_text(), verilog.module_text(name, table_data[name][corner][temp]))
    assert not diff, f"{name}: run `idring views`; first differences {diff[:3]}"
    committed = _rows_dropped((datasheet.DOCS / f"{name}.md").read_text(), CORNERS)
    diff = textcmp.differences(committed, datasheet.datasheet_text(name, table_data[name]))
    assert not diff, f"{name}: run `make`; first differences {diff[:3]}"
    import hashlib
    digest = [hashlib.sha256(p.read_bytes()).hexdigest() for p in
              (datasheet.layout_png(name, tmp_path / "layout.png"), datasheet.DOCS / "img" / f"{name}.png")]
    assert digest[0] == digest[1], f"{name}: layout PNG differs from the committed one: run `make`"


@pytest.mark.parametrize("name", TIES)
def test_tie_views_state_a_constant_and_no_path(name):
    text = verilog.module_text(name)
    assert "assign Z_P = 1'b1;" in text and "assign Z_N = ~Z_P;" in text
    assert "specify" in text and "=>" not in text
    assert verilog.truth_table(name) == {(): {"Z_P": 1, "Z_N": 0}}
    cell = "\n".join(liberty.cell_text(name, {"tail_uA_max": 1000.0}))
    assert 'function : "1";' in cell and 'function : "0";' in cell and "timing" not in cell
    for lib in sorted((paths.ROOT / "views" / "lib").glob("*.lib")):
        assert f"  cell ({name}) {{" in lib.read_text(), f"{lib.name} lacks {name}"
    table = (paths.REPORTS / "table.md").read_text()
    assert f"| {name} |" in table and "sg13g2_tiehi" in table and "sg13g2_tielo" in table


# --- the opposite start finds a second state where there is one ------------------------------------
def test_the_opposite_start_finds_a_second_state_where_one_exists(tmp_path):
    """Damaged copy of the circuit: cml_buf_x1 holding its own outputs on its inputs (A_P on Z_P,
    A_N on Z_N) is a latch, with two DC states. In the tie's deck its operating point from the
    opposite start rests in the opposite state, and the gate rejects it; the tie itself passes
    the same gate on the session's records (test_tie_rests_in_one_state_from_either_start)."""
    ref = levels.measure("typ", 27.0, 1)
    buf, bias = sim.netlist("cml_buf_x1"), sim.netlist(sim.BIAS)
    conn = {"A_P": "z_p", "A_N": "z_n", "Z_P": "z_p", "Z_N": "z_n", "VB": "vb", "VCC": "vcc_dut", "VEE": "0"}
    text = tiebench.deck("latch", "typ", 27.0, buf, buf, bias, dut_conn=conn)[0]
    # its own state first (a latch rests where it is started: there, the tie's state)
    text = text.replace(".control", f".nodeset v(z_p)={ref['high_V']:.6f} v(z_n)={ref['low_V']:.6f}\n.control", 1)
    ngspice.run(text, tmp_path, "tie")
    ngspice.run(tiebench.deck("latch", "typ", 27.0, buf, buf, bias, opposite=ref, dut_conn=conn)[0], tmp_path, "opposite")
    op, opp = (ngspice.read_wrdata(tmp_path / f"{f}.txt") for f in ("op", "opposite"))
    rec = {"cell": "cml_buf_x1 as a latch", "corner": "typ", "temp_C": 27.0,
           "levels": {"high_V": float(op["v(z_p)"][0]), "low_V": float(op["v(z_n)"][0])},
           "opposite_start": {"end": {"high_V": float(opp["v(z_p)"][0]), "low_V": float(opp["v(z_n)"][0])}}}
    assert rec["levels"]["high_V"] > rec["levels"]["low_V"], rec
    assert tiebench.settled([rec]), rec


# --- the fault: the two outputs exchanged ----------------------------------------------------------
SWAPPED = "tie_outputs_swapped"


def test_tie_outputs_swapped_in_schematic_and_layout_fails_its_levels_and_function(tmp_path):
    """The kit LVS matches the copy's layout to the copy's schematic (both exchanged alike); the
    tie's DC test sees Z_P at the low level: a swing from the buffer's high level, and against
    the Verilog constant."""
    for cell in (sim.BIAS, "cml_buf_x1"):
        sim.netlist(cell)
    c = tree.Copy.of(SWAPPED, tmp_path, patch=SWAPPED).seed([sim.BIAS, "cml_buf_x1"])
    recs = c.sim("cml_tie_x1", "typ", "27")
    r = lvs.run_lvs(c.build / "cells" / "cml_tie_x1.gds", c.root / "schematics" / "cml_tie_x1.cdl", "cml_tie_x1",
                    tmp_path / "lvs")
    assert r.match, f"the fault is not the one planted: LVS of the copy fails ({r})"
    bad = levelmatch.check(recs) + limits.function(recs)
    assert record.rejected(SWAPPED, "idring.charact.levelmatch.check, idring.charact.limits.function",
                           bool(levelmatch.check(recs)) and bool(limits.function(recs)), bad or recs)


# --- levelmatch at its edges (synthetic records) ---------------------------------------------------
REF = {"reference": "cml_buf_x1", "corner": "typ", "temp_C": 27.0, "high_V": 3.299005, "low_V": 3.04885}


def lv(high_mV=0.0, low_mV=0.0, ref=REF):
    return {"high_V": round(ref["high_V"] + high_mV * 1e-3, 6), "low_V": round(ref["low_V"] + low_mV * 1e-3, 6)}


SIDES = [("high", +1), ("high", -1), ("low", +1), ("low", -1)]


@pytest.mark.parametrize("rail, sign", SIDES, ids=["high-above", "high-below", "low-above", "low-below"])
@pytest.mark.parametrize("off, ok", [(LIMIT - EPS, True), (LIMIT, True), (LIMIT + EPS, False)],
                         ids=["inside", "at", "past"])
def test_levels_match_edges_each_rail_and_side(rail, sign, off, ok):
    levels_ = lv(**{f"{rail}_mV": sign * off})
    assert (levelmatch.judge(levels_, REF, "x") == []) is ok


@pytest.mark.parametrize("bad_rail", ["high", "low"])
def test_one_rail_failing_while_the_other_passes(bad_rail):
    good = "low" if bad_rail == "high" else "high"
    out = levelmatch.judge(lv(**{f"{bad_rail}_mV": -(LIMIT + EPS), f"{good}_mV": LIMIT - EPS}), REF, "x")
    assert len(out) == 1 and f"{bad_rail} rail" in out[0], out


@pytest.mark.parametrize("damage", ["missing", "none", "text", "nan", "bool"])
@pytest.mark.parametrize("side", ["levels", "reference"])
@pytest.mark.parametrize("rail", ["high", "low"])
def test_a_missing_or_garbled_level_cannot_be_judged(damage, side, rail):
    levels_, ref = lv(), dict(REF)
    d = levels_ if side == "levels" else ref
    k = f"{rail}_V"
    if damage == "missing":
        del d[k]
    else:
        d[k] = {"none": None, "text": "3.3", "nan": math.nan, "bool": True}[damage]
    with pytest.raises(CannotJudge):
        levelmatch.judge(levels_, ref, "x")


def test_a_reference_of_another_condition_cannot_be_judged():
    with pytest.raises(CannotJudge):
        levelmatch.judge(dict(lv(), corner="slow", temp_C=27.0), REF, "x")
    with pytest.raises(CannotJudge):
        levelmatch.judge(dict(lv(), corner="typ", temp_C=125.0), REF, "x")
    assert levelmatch.judge(dict(lv(), corner="typ", temp_C=27.0), REF, "x") == []
    with pytest.raises(CannotJudge):
        levelmatch.judge(lv(), None, "x")


def _tie_rec(corner, t, high_mV=0.0, low_mV=0.0, cell="cml_tie_x1"):
    ref = dict(REF, corner=corner, temp_C=t)
    return {"cell": cell, "corner": corner, "temp_C": t, "netlist": "pex", "levels": lv(high_mV, low_mV, ref),
            "reference": ref, "opposite_start": {"end": lv(high_mV, low_mV, ref)},
            "swing_mV": round(9 * design.vt(t) * 1e3, 1),        # mid-band at its temperature
            "function_ok": True, "max_vce_V": 1.2, "max_vce_device": "Q2", "bias_max_vce_V": 1.2,
            "bias_max_vce_device": "QB"}


GRID = [(c, t) for c in CORNERS for t in TEMPS]


@pytest.mark.parametrize("rail, sign", SIDES, ids=["high-above", "high-below", "low-above", "low-below"])
def test_check_one_record_failing_among_many(rail, sign):
    recs = [_tie_rec(c, t) for c, t in GRID]
    assert levelmatch.check(recs) == []
    k = len(recs) // 2
    recs[k] = _tie_rec(*GRID[k], **{f"{rail}_mV": sign * (LIMIT + EPS)})
    out = levelmatch.check(recs)
    assert len(out) == 1 and limits.where_of(recs[k]) in out[0], out


@pytest.mark.parametrize("damage", ["empty", "not a record", "no levels", "no reference", "reference elsewhere",
                                    "garbled level"])
def test_check_refuses_a_missing_or_garbled_record(damage):
    recs = [_tie_rec(c, t) for c, t in GRID]
    if damage == "empty":
        recs = []
    elif damage == "not a record":
        recs[1] = "x"
    elif damage == "no levels":
        del recs[1]["levels"]
    elif damage == "no reference":
        del recs[1]["reference"]
    elif damage == "reference elsewhere":
        recs[1]["reference"] = dict(recs[1]["reference"], temp_C=999.0)
    else:
        recs[1]["levels"]["low_V"] = "low"
    with pytest.raises(CannotJudge):
        levelmatch.check(recs)


@pytest.mark.parametrize("rail", ["high", "low"])
def test_worst_difference_is_the_greatest_magnitude_in_both_orders(rail):
    a = _tie_rec("typ", 27.0, **{f"{rail}_mV": -3.0})
    b = _tie_rec("slow", 125.0, **{f"{rail}_mV": 2.0})
    for recs in ([a, b], [b, a]):
        d, r = levelmatch.worst(recs, rail)
        assert (d, r["corner"]) == (-3.0, "typ"), (d, r)
    with pytest.raises(CannotJudge):
        levelmatch.worst([], rail)


# --- the opposite start's gate at its edges ---------------------------------------------------------
@pytest.mark.parametrize("rail, sign", SIDES, ids=["high-above", "high-below", "low-above", "low-below"])
@pytest.mark.parametrize("off, ok", [(LIMIT, True), (LIMIT + EPS, False)], ids=["at", "past"])
def test_settled_edges(rail, sign, off, ok):
    recs = [_tie_rec(c, t) for c, t in GRID]
    k = len(recs) // 2
    end = recs[k]["opposite_start"]["end"]
    end[f"{rail}_V"] = round(end[f"{rail}_V"] + sign * off * 1e-3, 6)
    assert (tiebench.settled(recs) == []) is ok


def test_settled_rejects_the_opposite_state_and_a_garbled_record():
    recs = [_tie_rec(c, t) for c, t in GRID]
    opp = copy.deepcopy(recs)
    e = opp[2]["opposite_start"]["end"]
    e["high_V"], e["low_V"] = e["low_V"], e["high_V"]
    assert tiebench.settled(opp)
    for damage in ("opposite_start", "levels"):
        bad = copy.deepcopy(recs)
        del bad[3][damage]
        assert fails(tiebench.settled, bad)
    assert fails(tiebench.settled, [])


# --- the list's tie figure ---------------------------------------------------------------------------
def _write_ties(build, plant=None):
    for cell in TIES:
        d = {c: {str(t): _tie_rec(c, t, cell=cell) for t in TEMPS} for c in CORNERS}
        for (pc, pcorner, pt), rec in (plant or {}).items():
            if pc == cell:
                d[pcorner][str(pt)] = rec
        paths.write_text(build / "table" / f"{cell}.json", json.dumps(d))


def _tie_figure(build):
    return unmet.measure(next(f for f in unmet.FIGURES if f.key == "tie-levels"), build)


def test_tie_figure_met_missed_not_measured_and_cannot_judge(tmp_path):
    _write_ties(tmp_path / "ok")
    assert _tie_figure(tmp_path / "ok").met is True
    c, t = CORNERS[-1], TEMPS[-1]
    _write_ties(tmp_path / "missed", {(TIES[-1], c, t): _tie_rec(c, t, high_mV=-(LIMIT + EPS), cell=TIES[-1])})
    r = _tie_figure(tmp_path / "missed")
    assert r.met is False and TIES[-1] in r.why, r
    assert _tie_figure(tmp_path / "none").met is None
    _write_ties(tmp_path / "part")
    (tmp_path / "part" / "table" / f"{TIES[0]}.json").unlink()
    r = _tie_figure(tmp_path / "part")
    assert r.met is None and TIES[0] in r.measured, r
    _write_ties(tmp_path / "garbled")
    (tmp_path / "garbled" / "table" / f"{TIES[0]}.json").write_text("{not json")
    assert _tie_figure(tmp_path / "garbled").state == unmet.CANNOT_JUDGE
