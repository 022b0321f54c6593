"""Issue 3: extraction, simulation at typ/slow -40/125 C, function, band, breakdown,
the PTAT-removed fault, the ring oscillator (hot corners: tests/test_hot.py, `make hot`)."""
import math
import subprocess
import sys

import pytest

from idring import cells, design
from idring.charact import bias, extract, faults, report, ring, sim

LOGIC = report.logic_cells()
WITH_DEVICES = [n for n in cells.names() if cells.get(n).has_devices]
CORNERS, TEMPS = ["typ", "slow"], [-40.0, 125.0]


@pytest.fixture(scope="session")
def records():
    """One bench run per logic cell (each corner a parallel ngspice session)."""
    return {n: sim.simulate(n, CORNERS, TEMPS) for n in LOGIC}


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_extraction_keeps_devices_and_their_parameters(name):
    nl = sim.netlist(name)
    assert nl.sub.caps > 0, "no parasitic capacitance extracted"
    assert extract.extracted_devices(nl.sub) == extract.schematic_devices(cells.get(name).schematic)


@pytest.mark.parametrize("name", LOGIC)
def test_every_corner_and_temperature_was_simulated(records, name):
    got = {(r["corner"], r["temp_C"]) for r in records[name]}
    assert got == {(c, t) for c in CORNERS for t in TEMPS}
    for r in records[name]:
        assert r["netlist"] == "pex"


@pytest.mark.parametrize("name", LOGIC)
def test_function_matches_verilog_model(records, name):
    bad = [(r["corner"], r["temp_C"]) for r in records[name] if not r["function_ok"]]
    assert not bad, f"{name} differs from its Verilog model at {bad}"


@pytest.mark.parametrize("name", LOGIC)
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
    for r in records[name]:
        assert r["arcs"], "no arc measured"
        for a in r["arcs"]:
            assert a["delay_ps"] is not None and 0 < a["delay_ps"] < 100, a
            assert 0 < a["rise_ps"] < 200 and 0 < a["fall_ps"] < 200, a


def test_ptat_removed_swing_leaves_band_at_125C():
    """The bias cell with A2 = A1: the swing must leave the band at 125 C."""
    r = sim.simulate("cml_buf_x1", ["typ", "slow"], [125.0], bias=faults.ptat_removed(), tag="noptat")
    for x in r:
        lo, hi = x["band_mV"]
        assert not (lo <= x["swing_mV"] <= hi), f"{x['corner']}: {x['swing_mV']} mV still in {lo}..{hi}"


def test_crossed_input_pair_fails_function():
    r = sim.simulate("cml_buf_x1", ["typ"], [27.0], dut=faults.crossed_pair("cml_buf_x1"), tag="crossed")
    assert not r[0]["function_ok"]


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


def test_sim_cli_prints_and_writes(tmp_path):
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
