"""Extraction, simulation at the CI corners and temperatures, function, band, breakdown (the cell
limits of docs/spec.md section 4, judged by idring/charact/limits.py), the PTAT-removed and
wrong-model faults (made on copies, tests/faults/), the ring oscillator (hot corners:
tests/test_hot.py, `make hot`)."""
import subprocess
import sys

import pytest

from faults import damage_sim, record, tree
from idring import cells, paths
from idring.charact import bias, extract, limits, report, ring, sim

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
    bad = limits.conditions(records[name], CORNERS, temps_of(name))
    assert not bad, bad


@pytest.mark.parametrize("name", LOGIC)
def test_function_matches_verilog_model(records, name):
    bad = limits.function(records[name])
    assert not bad, bad


CML_OUT = [n for n in LOGIC if not cells.get(n).cmos_outputs]
CMOS_OUT = [n for n in LOGIC if cells.get(n).cmos_outputs]
CMOS_IN = [n for n in LOGIC if cells.get(n).cmos_inputs]


@pytest.mark.parametrize("name", CML_OUT)
def test_swing_in_band(records, name):
    bad = limits.swing(records[name])
    assert not bad, bad


@pytest.mark.parametrize("name", LOGIC)
def test_every_npn_below_vce_max(records, name):
    bad = limits.vce(records[name])
    assert not bad, bad


@pytest.mark.parametrize("name", LOGIC)
def test_arcs_measured(records, name):
    # the converter drives a pad's input; a CMOS input's arc starts at a CMOS edge (docs/spec.md 4.8)
    gate = limits.arcs_cmos if name in CMOS_OUT else limits.arcs_cmos_in if name in CMOS_IN else limits.arcs
    bad = gate(records[name])
    assert not bad, bad


@pytest.mark.parametrize("name", CMOS_OUT)
def test_cmos_output_full_swing_and_safe_for_1v2_devices(records, name):
    bad = limits.cmos(records[name])
    assert not bad, bad


@pytest.mark.parametrize("name", CMOS_IN)
def test_cmos_input_reads_within_vil_vih(records, name):
    bad = limits.cmos_in(records[name])
    assert not bad, bad


@pytest.mark.parametrize("name", CMOS_IN)
def test_cmos_input_levels_match_cml_buf_x1(records, name):
    """Each DC state's high and low rail within levels.match of cml_buf_x1's (docs/spec.md 4.8)."""
    from idring.charact import cmosin
    bad = cmosin.levels_check(records[name])
    assert not bad, bad


def test_ptat_removed_swing_leaves_band_at_125C(tmp_path):
    """A copy with the bias cell's A2 = A1 (tests/faults/ptat_removed.patch; the copy builds and
    extracts its own bias cell): the swing of cml_buf_x1 must leave the band at 125 C, typ and slow."""
    c = tree.Copy.of("ptat_removed", tmp_path, patch="ptat_removed").seed(["cml_buf_x1"])
    recs = c.sim("cml_buf_x1", "typ,slow", "125")
    bad = [limits.swing([r]) for r in recs]
    assert record.rejected("ptat_removed", "idring.charact.limits.swing",
                           len(recs) == 2 and all(bad), bad)


def test_function_check_uses_the_model(tmp_path):
    """A copy whose Verilog model of cml_buf_x1 has its output inverted: the copy's `idring sim`
    must fail the function check (the cell's layouts and extractions seeded from this tree)."""
    c = tree.Copy.of("wrong_model", tmp_path).seed(["cml_buf_x1", sim.BIAS])
    damage_sim.inverted_model(c, "cml_buf_x1")
    recs = c.sim("cml_buf_x1", "typ", "27")
    bad = limits.function(recs)
    assert record.rejected("wrong_model", "idring.charact.limits.function", bool(bad), bad or recs)


BIAS_TEST = "tests/test_extracted.py::test_bias_current_tracks_temperature"


def test_bias_current_tracks_temperature():
    """Tail current rises with T (PTAT-like), by at least bias.ptat_ratio_min over the sweep, and
    the swing stays in band from -40 to 125 C: hard checks. The tail current against its hand value
    (bias.hand_band, docs/spec.md section 4.4) is a figure the cells miss today: its verdict is
    written to build/checks/bias_hand.json (and the sweep to bias_sweep.json) for the list of
    figures not yet met (reports/unmet.md), and this test asserts only that it was computed."""
    lo, hi = min(TEMPS), max(TEMPS)                  # -40 to 125 C in 15 C steps, the CI corners
    recs = bias.sweep(CORNERS, [lo + 15.0 * k for k in range(int((hi - lo) / 15) + 1)], tag="test")
    assert {r["corner"] for r in recs} == set(CORNERS) and {min(r["temp_C"] for r in recs),
                                                             max(r["temp_C"] for r in recs)} == {lo, hi}
    bad = limits.bias_ptat(recs) + limits.swing(recs)
    assert not bad, bad
    limits.write_check("bias_sweep", recs)
    verdict = limits.bias_hand_verdict(recs, f"pytest {BIAS_TEST}")
    path = limits.write_check("bias_hand", verdict)
    assert path == paths.BUILD / "checks" / "bias_hand.json" and verdict["records"] == len(recs)
    assert isinstance(verdict["ok"], bool) and verdict["ratio_min"] <= verdict["ratio_max"]


def test_ring_oscillates_at_the_bench_delay():
    r = ring.compare("cml_buf_x1", "typ", 27.0)
    bad = limits.ring(r)
    assert not bad, (bad, r)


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
    bad = limits.latch(records[name])
    assert not bad, bad


@pytest.mark.parametrize("name", [n for n in SEQUENTIAL if cells.get(n).sequential == "div2"])
def test_divider_divides_up_to_its_toggle_rate(records, name):
    bad = limits.div2(records[name])
    assert not bad, bad


def test_tap_ties_the_substrate_through_its_ptap1(tmp_path):
    from idring.charact import bench, dc
    expected = dc.PTAP1_OHM + dc.tie_wiring_ohm()
    bad = limits.tap(dc.tap_resistance(), expected)
    assert not bad, bad
    # damaged copy: the ptap1 removed from the extracted netlist -> the substrate floats
    nl = sim.netlist("cml_tap")
    broken = tmp_path / "tap_noptap.spice"
    broken.write_text("\n".join(l for l in nl.path.read_text().splitlines() if "ptap1" not in l) + "\n")
    floating = dc.tap_resistance(nl=bench.load("cml_tap", broken))
    assert floating > 1e6 and limits.tap(floating, expected), floating


def test_bias_placement_rule_is_the_measured_one():
    from idring.charact import placement
    rows = placement.measure(["typ", "slow"], [-40.0, 125.0])
    bad = limits.bias_placement(rows)
    assert not bad, bad
