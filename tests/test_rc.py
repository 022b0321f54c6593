"""The wiring's resistance in every extracted netlist, benches at the library's own levels, and
the target against the C-only figures (docs/spec.md section 4.6)."""
import copy
import json

import pytest

from faults import damage_sim, record, tree
from idring import cells
from idring.charact import extract, kpex, levels, limits, rctarget, sim, wiring

WITH_DEVICES = [n for n in cells.names() if cells.get(n).has_devices]
# the shorted check on a one-level buffer, a three-level gate with its level shifters, an ECL gate
SHORTED = ["cml_buf_x1", "cml_aoi21_x1", "ecl_and2_x1"]


def test_kpex_technology_adds_the_emitter_window_and_nothing_else():
    own = json.loads(kpex.kit_tech_path().read_text())
    ours = json.loads(kpex.tech_file().read_text())
    assert ours == kpex.hbt_tech(own)
    extra = [l for l in ours["layers"] if l not in own["layers"]]
    assert [l["name"] for l in extra] == ["EmWind"]
    extra = [l for l in ours["lvs_computed_layers"] if l not in own["lvs_computed_layers"]]
    assert [(l["layer_info"]["name"], l["kind"]) for l in extra] == [("emwind_drw", "KIND_PIN")]
    for key in own:
        if key not in ("layers", "lvs_computed_layers"):
            assert ours[key] == own[key], key


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_every_netlist_has_wiring_resistance_on_its_rails(name):
    nl = sim.netlist(name)
    assert nl.sub.res > 0 and nl.sub.caps > 0
    nets = {n for n, ohm, _, _ in wiring.nets(name) if ohm > 0}
    rails = {"VCC", "VEE", "VB"} & set(nl.sub.ports)
    if name != "cml_tap":                     # the tap's one device sits on VEE alone
        assert rails <= nets, f"no resistance on {rails - nets}"


def test_wiring_resistance_of_a_known_network():
    # a - 10 - b - 10 - c, and a second 20 ohm path a - c: R(a, c) = 20 || 20 = 10
    res = [("a", "b", 10.0), ("b", "c", 10.0), ("a", "c", 20.0)]
    r = wiring.effective(res, "a", ["a", "b", "c"])
    assert r["c"] == pytest.approx(10.0) and r["b"] == pytest.approx(7.5)


@pytest.mark.parametrize("name", SHORTED)
def test_rc_netlist_with_every_resistor_shorted_gives_the_cc_delays(name):
    rec = rctarget.shorted_check(name)
    bad = limits.shorted(rec["cc"], rec["shorted"])
    assert not bad, bad


def test_the_shorted_check_catches_a_lost_capacitance(tmp_path):
    """A copy whose seeded RC netlist of cml_buf_x1 lost its largest output capacitance:
    `idring rc check cml_buf_x1` of the copy must fail rc.shorted_tolerance."""
    c = tree.Copy.of("lost_capacitance", tmp_path).seed(["cml_buf_x1", sim.BIAS], modes=("RC", "CC"))
    damage_sim.lost_output_capacitance(c, "cml_buf_x1")
    rec = c.records("sim/rc_check/cml_buf_x1.json", "rc", "check", "cml_buf_x1")
    bad = limits.shorted(rec["cc"], rec["shorted"])
    assert record.rejected("lost_capacitance", "idring.charact.limits.shorted", bool(bad), bad)


@pytest.mark.parametrize("level", [1, 2])
def test_bench_sources_are_the_levels_the_reference_buffer_puts_out(records, level):
    """The bench's sources sit at the levels measured on the reference buffer driven by a copy
    of itself, and the reference buffer driven by the bench's sources puts out what it puts out
    driven by itself (its smaller swing of the two input states; the mean of the two, the
    source's swing, lies up to 1 mV above it: the rails differ). A PTAT source is 22 mV off."""
    ref = levels.REFERENCE[level]
    for r in records[ref]:
        bad = limits.bench_sources(r, levels.measure(r["corner"], r["temp_C"], level))
        assert not bad, bad


def test_a_ptat_source_is_not_at_the_library_levels(tmp_path):
    """A copy whose bench sources are the old PTAT source (the nominal swing scaled by T, high
    at VCC; tests/faults/ptat_bench_source.patch), its netlists seeded from this tree: its
    record of cml_buf_x1 at typ 125 C is judged against the levels this tree measures on the
    same netlists. The copy runs in its own process: its sources never reach this session's
    runs."""
    c = tree.Copy.of("ptat_bench_source", tmp_path, patch="ptat_bench_source")
    recs = c.seed(["cml_buf_x1", sim.BIAS]).sim("cml_buf_x1", "typ", "125")
    bad = [b for r in recs for b in limits.bench_sources(r, levels.measure("typ", 125.0, 1))]
    assert record.rejected("ptat_bench_source", "idring.charact.limits.bench_sources", bool(bad), bad)


def _baseline_as_now():
    base = rctarget.load_baseline()
    return copy.deepcopy(base["conly"]["cells"])


def test_the_target_reports_a_slower_arc_and_an_unmeasured_cell():
    now = _baseline_as_now()
    assert all(r["met"] for r in rctarget.rows(now))
    now["cml_buf_x1"]["fo1"]["A>Z"] *= 1.01
    now["cml_and2_x1"]["nldm"]["B>Z positive"]["fall"] *= 1.01
    del now["cml_nor6_x1"]
    bad = {(r["cell"], r["arc"], r["edge"]) for r in rctarget.rows(now) if r["met"] is False}
    assert bad == {("cml_buf_x1", "A>Z", "delay"), ("cml_and2_x1", "B>Z positive", "fall")}
    miss = rctarget.misses(now)
    assert any("cml_nor6_x1" in m and "not measured" in m for m in miss)


def test_the_baselines_are_frozen_from_their_sources():
    """The C-only baseline is what commit 41e3f6b published (its Liberty and sim.md)."""
    base = rctarget.load_baseline()
    assert base["conly"] == rctarget.freeze_conly(rctarget.CONLY_REV)
    assert set(base["rc_before"]["cells"]) == set(base["conly"]["cells"])


def test_rc_target_is_measured_at_typ_27(table_data):
    now = rctarget.measured(table_data)
    assert set(now) == set(rctarget.load_baseline()["conly"]["cells"])
    assert all(r["now_ps"] is not None for r in rctarget.rows(now))


def test_committed_rc_report_equals_regenerated(table_data):
    from idring.views import textcmp
    committed = rctarget.REPORT.read_text()
    diff = textcmp.differences(committed, rctarget.report_text(rctarget.measured(table_data)))
    assert not diff, diff[:5]


def test_kpex_runs_its_lvs_on_one_thread():
    """kpex 0.6.12 runs KLayout's LVS with 22 threads; a kpex run holds one core slot, so the
    runner (idring.charact.kpex) gives it one, RC and CC alike."""
    import re
    for mode in extract.MODES:
        sim.netlist("cml_buf_x1", mode)
        log = re.sub(r"\s+", "", (extract.extract_dir("cml_buf_x1", mode) / "kpex.log").read_text())
        assert "-rdthr=1-rd" in log, (mode, re.findall(r"thr=\d+", log))


def test_cells_laid_out_after_the_baseline_are_named_not_compared():
    """The ties and the CMOS input came after 41e3f6b: no C-only figure holds them; the report
    names them, and a record of one is not turned into rows."""
    later = rctarget.later_cells()
    assert {"cml_tie_x1", "ecl_tie_x1", "cmos2cml_x1"} <= set(later)
    assert not set(later) & set(rctarget.load_baseline()["conly"]["cells"])
    assert rctarget.measured({"cmos2cml_x1": {"typ": {27.0: {"cell": "cmos2cml_x1"}}}}) == {}
