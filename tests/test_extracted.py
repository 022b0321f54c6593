"""Issue 3: extraction, simulation at typ/slow -40/125 C, function, band, breakdown,
the PTAT-removed fault, the ring oscillator (hot corners: tests/test_hot.py, `make hot`)."""
import math
import subprocess
import sys

import pytest

from idring import cells, design
from idring.charact import bias, extract, faults, report, ring, sim

LOGIC = report.logic_cells()
SEQUENTIAL = [n for n in LOGIC if cells.get(n).sequential]
WITH_DEVICES = [n for n in cells.names() if cells.get(n).has_devices]
from conftest import CORNERS, TEMPS


def temps_of(name):
    return TEMPS


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_extraction_keeps_devices_and_their_parameters(name):
    nl = sim.netlist(name)
    assert nl.sub.caps > 0, "no parasitic capacitance extracted"
    assert extract.extracted_devices(nl.sub) == extract.schematic_devices(cells.get(name).schematic)


@pytest.mark.parametrize("name", LOGIC)
def test_every_corner_and_temperature_was_simulated(records, name):
    got = {(r["corner"], r["temp_C"]) for r in records[name]}
    assert got == {(c, t) for c in CORNERS for t in temps_of(name)}
    for r in records[name]:
        assert r["netlist"] == "pex"


@pytest.mark.parametrize("name", LOGIC)
def test_function_matches_verilog_model(records, name):
    bad = [(r["corner"], r["temp_C"]) for r in records[name] if not r["function_ok"]]
    assert not bad, f"{name} differs from its Verilog model at {bad}"


CML_OUT = [n for n in LOGIC if not cells.get(n).cmos_outputs]
CMOS_OUT = [n for n in LOGIC if cells.get(n).cmos_outputs]


@pytest.mark.parametrize("name", CML_OUT)
def test_swing_in_band(records, name):
    for r in records[name]:
        lo, hi = r["band_mV"]
        assert lo <= r["swing_mV"] <= hi, f"{name} {r['corner']} {r['temp_C']} C: {r['swing_mV']} mV not in {lo}..{hi}"


@pytest.mark.parametrize("name", LOGIC)
def test_every_npn_below_1v6(records, name):
    for r in records[name]:
        assert r["max_vce_V"] < report.VCE_MAX, f"{name}: {r['max_vce_device']} {r['max_vce_V']} V"
        assert r["bias_max_vce_V"] < report.VCE_MAX, f"cml_bias: {r['bias_max_vce_device']} {r['bias_max_vce_V']} V"


@pytest.mark.parametrize("name", LOGIC)
def test_arcs_measured(records, name):
    limit = 2000 if name in CMOS_OUT else 100       # ps: the converter drives a pad's input
    for r in records[name]:
        assert r["arcs"], "no arc measured"
        for a in r["arcs"]:
            assert a["delay_ps"] is not None and 0 < a["delay_ps"] < limit, a
            assert 0 < a["rise_ps"] < 2 * limit and 0 < a["fall_ps"] < 2 * limit, a


@pytest.mark.parametrize("name", CMOS_OUT)
def test_cmos_output_full_swing_and_safe_for_1v2_devices(records, name):
    for r in records[name]:
        assert r["swing_mV"] > 0.9 * 1200, r["swing_mV"]
        assert r["lv_max_V"] <= 1.32, f"a 1.2 V device sees {r['lv_max_V']} V (kit maximum 1.32 V)"
        assert r["max_rate_MHz"] >= 200, r["rate_steps"]


def test_ptat_removed_swing_leaves_band_at_125C():
    """The bias cell with A2 = A1: the swing must leave the band at 125 C."""
    r = sim.simulate("cml_buf_x1", ["typ", "slow"], [125.0], bias=faults.ptat_removed(), tag="noptat")
    for x in r:
        lo, hi = x["band_mV"]
        assert not (lo <= x["swing_mV"] <= hi), f"{x['corner']}: {x['swing_mV']} mV still in {lo}..{hi}"


def test_function_check_uses_the_model():
    r = sim.simulate("cml_buf_x1", ["typ"], [27.0], model=faults.wrong_model("cml_buf_x1"), tag="wrongmodel")
    assert not r[0]["function_ok"]


def test_bias_current_tracks_temperature():
    """Tail current rises with T (PTAT-like), and the swing stays in band from -40 to 125 C."""
    recs = bias.sweep(["typ", "slow"], [float(t) for t in range(-40, 126, 15)], tag="test")
    for c in ("typ", "slow"):
        rs = [r for r in recs if r["corner"] == c]
        cur = [r["tail_uA"] for r in rs]
        assert all(b > a for a, b in zip(cur, cur[1:])), cur
        assert cur[-1] / cur[0] > 1.3          # ideal PTAT 398/233 = 1.71 over -40..125 C
        for r in rs:
            assert r["band_mV"][0] <= r["swing_mV"] <= r["band_mV"][1], r
            assert 0.8 < r["tail_uA"] / r["hand_uA"] < 1.2, r


def test_ring_oscillates_at_the_bench_delay():
    r = ring.compare("cml_buf_x1", "typ", 27.0)
    assert r["oscillates"], r
    assert abs(r["error"]) <= ring.MARGIN, r


def test_sim_cli_prints_and_writes(tmp_path, table_data, signoff_results):
    """`idring sim` in a process of its own: it runs after the session's long runs (it writes the
    bench folder the table writes, and its ngspice would be a third heavy run on two cores)."""
    p = subprocess.run([sys.executable, "-m", "idring.cli", "sim", "cml_buf_x1", "--corner", "typ", "--temp", "27"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "cml_buf_x1" in p.stdout and "records:" in p.stdout


@pytest.mark.parametrize("args,msg", [(["--corner", "tt"], "unknown corner"),
                                      (["--temp", "150:-40:5"], "bad range")])
def test_sim_cli_rejects_bad_input(args, msg):
    p = subprocess.run([sys.executable, "-m", "idring.cli", "sim", "cml_buf_x1", *args],
                       capture_output=True, text=True)
    assert p.returncode != 0 and msg in p.stderr, p.stderr


@pytest.mark.parametrize("name", [n for n in SEQUENTIAL if cells.get(n).sequential == "latch"])
def test_latch_setup_hold_measured(records, name):
    for r in records[name]:
        assert r["setup_monotonic"], r
        assert abs(r["setup_ps"]) < 30 and abs(r["hold_ps"]) < 30, r
        assert {a["from"] for a in r["arcs"]} == {"CK", "D"}


@pytest.mark.parametrize("name", [n for n in SEQUENTIAL if cells.get(n).sequential == "div2"])
def test_divider_divides_up_to_its_toggle_rate(records, name):
    for r in records[name]:
        steps = r["toggle_steps"]
        assert steps[0]["ok"], steps[0]
        assert r["max_toggle_GHz"] >= 20, r["max_toggle_GHz"]
        passed = [s["f_GHz"] for s in steps if s["ok"]]
        assert max(x for x in passed if x <= r["max_toggle_GHz"]) == r["max_toggle_GHz"]


def test_tap_ties_the_substrate_through_its_ptap1(tmp_path):
    from idring.charact import bench, dc
    assert abs(dc.tap_resistance() / (dc.PTAP1_OHM + dc.tie_wiring_ohm()) - 1) < 0.01
    # damaged copy: the ptap1 removed from the extracted netlist -> the substrate floats
    nl = sim.netlist("cml_tap")
    bad = tmp_path / "tap_noptap.spice"
    bad.write_text("\n".join(l for l in nl.path.read_text().splitlines() if "ptap1" not in l) + "\n")
    assert dc.tap_resistance(nl=bench.load("cml_tap", bad)) > 1e6


def test_bias_placement_rule_is_the_measured_one():
    from idring.charact import placement
    rows = placement.measure(["typ", "slow"], [-40.0, 125.0])
    assert placement.rule(rows) == design.BIAS_GATES_PER_CELL, "README/design.py state a stale rule"
