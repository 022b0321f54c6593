"""Kit DRC and LVS on every cell, the arrangements, and the fault copies (issue 2 item 6)."""
import pytest

from idring import cells
from conftest import by_check

ALL = cells.names()
WITH_DEVICES = [n for n in ALL if cells.get(n).has_devices]
TAPLESS = [n for n in ALL if cells.get(n).tap == "tapless"]


@pytest.mark.parametrize("name", ALL)
def test_drc_clean(signoff_results, name):
    r = by_check(signoff_results, "drc", name)
    assert r["items"] == 0, r["detail"]


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_lvs_match(signoff_results, name):
    r = by_check(signoff_results, "lvs", name)
    assert r["status"] == "Match" and r["ok"], r["detail"]


@pytest.mark.parametrize("name", TAPLESS)
def test_tapless_between_taps_drc_clean(signoff_results, name):
    r = by_check(signoff_results, "drc", f"{name}_between_taps")
    assert r["items"] == 0, r["detail"]


def test_abutment_arrays_drc_clean(signoff_results):
    arrays = [r for r in signoff_results["checks"] if r["check"] == "drc" and r["target"].startswith("abutment_array")]
    assert arrays, "no abutment array was checked"
    for r in arrays:
        assert r["items"] == 0, (r["target"], r["detail"])


def test_abutment_arrays_hold_every_ordered_pair():
    from idring.signoff import arrays as arr
    import klayout.db as kdb
    pairs = set()
    for ly in arr.abutment_arrays(ALL):
        row0 = sorted(((i.dcplx_trans.disp.x, i.cell.name) for i in ly.top_cell().each_inst()
                       if abs(i.dcplx_trans.disp.y) < 1e-6 and not i.dcplx_trans.is_mirror()))
        pairs |= {(a[1], b[1]) for a, b in zip(row0, row0[1:])}
        assert sum(arr.emitters(i.cell.name) for i in ly.top_cell().each_inst()) <= arr.EMITTERS_PER_ARRAY
    assert pairs == {(a, b) for a in ALL for b in ALL}


def test_drc_catches_m1_spacing(signoff_results):
    r = by_check(signoff_results, "drc-fault", "cml_buf_x1_m1_spacing")
    assert r["ok"] and r["items"] > 0, r["detail"]


def test_lvs_catches_swapped_inputs(signoff_results):
    r = by_check(signoff_results, "lvs-fault", "cml_buf_x1_swapped_A_P_A_N")
    assert r["ok"] and r["status"] != "Match", r["detail"]


@pytest.mark.parametrize("name", ALL)
def test_template_and_not_a_kit_cell(signoff_results, name):
    assert by_check(signoff_results, "template", name)["ok"]
    assert by_check(signoff_results, "kit-xor", name)["ok"]
