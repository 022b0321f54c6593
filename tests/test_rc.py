"""The wiring's resistance in every extracted netlist, benches at the library's own levels, and
the target against the C-only figures (docs/spec.md section 4.6)."""
import contextvars
import copy
import json
import threading

import pytest

from idring import cells, runs
from idring.charact import bench, extract, kpex, levels, limits, rctarget, sim, wiring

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


def _shorted_pair(name, tmp_path, damage=None, tag="shorted"):
    """(CC records, shorted-RC records) of the FO1 bench at typ 27 C, DUT and bias alike."""
    out = {}
    for cell in (name, sim.BIAS):
        rc = sim.netlist(cell).path
        if damage and cell == name:
            rc = damage(rc, tmp_path / f"{cell}_damaged.spice")
        out[cell] = bench.load(cell, extract.shorted(rc, tmp_path / f"{cell}_shorted.spice"))
    cc = sim.simulate(name, ["typ"], [27.0], dut=sim.netlist(name, "CC"), bias=sim.netlist(sim.BIAS, "CC"),
                      tag="cc")[0]
    sh = sim.simulate(name, ["typ"], [27.0], dut=out[name], bias=out[sim.BIAS], tag=tag)[0]
    return cc, sh


@pytest.mark.parametrize("name", SHORTED)
def test_rc_netlist_with_every_resistor_shorted_gives_the_cc_delays(name, tmp_path):
    cc, sh = _shorted_pair(name, tmp_path)
    bad = limits.shorted(cc, sh)
    assert not bad, bad


def _drop_largest_output_cap(src, dest):
    """The RC netlist without its largest capacitor on an output rail (Z_P or Z_N)."""
    lines = extract._lines(src.read_text())
    caps = [(float(t[3].rstrip("fF")), i) for i, t in ((i, ln.split()) for i, ln in enumerate(lines))
            if t and t[0][0] in "Cc" and {t[1].split(".")[0], t[2].split(".")[0]} & {"Z_P", "Z_N"}]
    _, i = max(caps)
    dest.write_text("\n".join(ln for k, ln in enumerate(lines) if k != i) + "\n")
    return dest


def test_the_shorted_check_catches_a_lost_capacitance(tmp_path):
    """A damaged copy: the RC netlist without its largest output capacitance, then shorted."""
    cc, sh = _shorted_pair("cml_buf_x1", tmp_path, damage=_drop_largest_output_cap, tag="shorted_damaged")
    assert limits.shorted(cc, sh)


@pytest.mark.parametrize("level", [1, 2])
def test_bench_sources_are_the_levels_the_reference_buffer_puts_out(records, level):
    """The bench's sources sit at the levels measured on the reference buffer driven by a copy
    of itself, and the reference buffer driven by the bench's sources puts out what it puts out
    driven by itself (its smaller swing of the two input states; the mean of the two, the
    source's swing, lies up to 1 mV above it: the rails differ). A PTAT source is 22 mV off."""
    ref = levels.REFERENCE[level]
    for r in records[ref]:
        rec = levels.measure(r["corner"], r["temp_C"], level)
        assert r["source_mV"] == {"high": round(rec["high_V"] * 1e3, 3), "swing": round(rec["swing_V"] * 1e3, 3)}
        own = bench.least_swing(rec["swing_by_state_V"]) * 1e3
        # levels.swing_tolerance (docs/spec.md section 4): the record's 0.1 mV rounding, and an
        # ideal source at the mean of the two states' levels against a real driver
        bad = limits.source_swing(r["swing_mV"], own)
        assert not bad, (r["corner"], r["temp_C"], bad)


def _ptat(corner, temp, level=1):
    """The old source: the nominal swing scaled by T, high at VCC."""
    return {"high_V": 3.3, "swing_V": 0.250 * (temp + 273.15) / 300.15}


def test_a_ptat_source_is_not_at_the_library_levels():
    """The damaged copy: the old source (the nominal swing scaled by T) at 125 C."""
    with levels.stand_in(_ptat):
        r = sim.simulate("cml_buf_x1", ["typ"], [125.0], tag="ptat")[0]
    own = bench.least_swing(levels.measure("typ", 125.0, 1)["swing_by_state_V"]) * 1e3
    assert abs(r["source_mV"]["swing"] - own) > 10, r["source_mV"]


def test_a_stand_in_source_never_reaches_runs_already_in_flight():
    """The session's characterisation runs in threads started before any test: a test's damaged
    source must reach its own runs (a Pool started inside the block) and none of those."""
    started, inside, theirs = threading.Event(), threading.Event(), []

    def in_flight():                    # a background run's thread, started before the block
        started.set()
        inside.wait()
        theirs.append(levels.stand_in_active())
    t = threading.Thread(target=contextvars.copy_context().run, args=(in_flight,))
    t.start()
    started.wait()
    with levels.stand_in(_ptat):
        inside.set()
        t.join()
        with runs.Pool(max_workers=1) as own:
            mine = own.submit(levels.stand_in_active).result()
        assert levels.source("typ", 125.0)[1] == f"VLSW {levels.SW} 0 dc {_ptat('typ', 125.0)['swing_V']:.6f}"
    assert mine is _ptat and theirs == [None] and levels.stand_in_active() is None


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
