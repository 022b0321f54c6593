"""NAND2 used as AND2 with swapped outputs, and the faults the checks must catch."""
import pytest

from idring import cells
from idring.charact import faults, sim
from idring.signoff import lvs

AOI = "cml_aoi21_x1"


def test_nand2_is_and2_with_outputs_swapped():
    r = sim.simulate("cml_and2_x1", ["typ"], [27.0], module="cml_nand2_x1", swap_outputs=True, tag="nand2")
    assert r[0]["function_ok"]
    assert all(a["unate"] == "negative" for a in r[0]["arcs"])
    # the same cell, outputs not swapped, is not a NAND2
    r = sim.simulate("cml_and2_x1", ["typ"], [27.0], module="cml_nand2_x1", tag="nand2_unswapped")
    assert not r[0]["function_ok"]


def test_aoi21_a1_b1_swapped_in_layout_fails_lvs(tmp_path):
    g = faults.swap_pins_in_layout(AOI, "A1", "B1")
    r = lvs.run_lvs(g, cells.get(AOI).schematic, AOI, tmp_path / "lvs")
    assert not r.match, r


def test_aoi21_a1_b1_swapped_in_schematic_fails_against_the_model():
    good = sim.simulate(AOI, ["typ"], [27.0], dut=faults.schematic_netlist(cells.get(AOI).schematic, AOI),
                        tag="schematic")
    assert good[0]["function_ok"], "the unmodified schematic must pass (control)"
    bad = faults.schematic_netlist(faults.swap_pins_in_schematic(AOI, "A1", "B1"), AOI)
    r = sim.simulate(AOI, ["typ"], [27.0], dut=bad, tag="schematic_swapped")
    assert not r[0]["function_ok"]


@pytest.mark.parametrize("cell,pin", [("cml_buf_x1", "A"), (AOI, "A1"), ("cml_and3_x1", "C")])
def test_crossed_input_polarity_fails_function(cell, pin):
    r = sim.simulate(cell, ["typ"], [27.0], dut=faults.crossed_pair(cell, pin), tag=f"crossed_{pin}")
    assert not r[0]["function_ok"]


def test_inner_node_cut_fails_lvs(tmp_path):
    g = faults.cut_inner_node(AOI, "QA2t", "QA2f")
    r = lvs.run_lvs(g, cells.get(AOI).schematic, AOI, tmp_path / "lvs")
    assert not r.match, r
