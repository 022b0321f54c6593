"""NAND2 used as AND2 with swapped outputs, and the faults the cell's function check must catch:
each made on a copy (tests/faults/, docs/faults.md), run in its own process and build folder,
and judged here by the product's own verdicts. The cell's LVS faults (labels swapped, an inner
node cut): tests/test_faults_signoff.py."""
import pytest

from faults import damage_sim, record, tree
from idring import runs
from idring.charact import limits, sim
from idring.signoff import lvs

AOI = "cml_aoi21_x1"
CROSSED = [("cml_buf_x1", "A"), (AOI, "A1"), ("cml_and3_x1", "C")]
SWAPPED = "aoi21_a1_b1_swapped"
CMOS_IN = "cmos2cml_x1"
INVERTED = "cmos2cml_input_inverted"
# what every bench of a copy needs besides its cell: the bias cell, and the reference buffer its
# sources' levels are measured on (levels.py)
BENCH = [sim.BIAS, "cml_buf_x1"]


def test_nand2_is_and2_with_outputs_swapped():
    r = sim.simulate("cml_and2_x1", ["typ"], [27.0], module="cml_nand2_x1", swap_outputs=True, tag="nand2")
    assert r[0]["function_ok"]
    assert all(a["unate"] == "negative" for a in r[0]["arcs"])
    # the same cell, outputs not swapped, is not a NAND2
    r = sim.simulate("cml_and2_x1", ["typ"], [27.0], module="cml_nand2_x1", tag="nand2_unswapped")
    assert not r[0]["function_ok"]


def crossed_name(cell, pin):
    return f"crossed_pair_{cell}_{pin}"


def _crossed(cell, pin, d):
    """The tested tree's layouts and extractions seeded into a copy's build folder, `cell`'s RC
    netlist with `pin` crossed, then the copy's `idring sim` at typ 27 C."""
    c = tree.Copy.of(crossed_name(cell, pin), d).seed(sorted({cell, *BENCH}))
    damage_sim.crossed_pair(c, cell, pin)
    return c.sim(cell, "typ", "27")


def _swapped(d):
    """The copy with A1 and B1 of the aoi21 exchanged in its generator and schematic (built and
    extracted by the copy itself, the rest of its bench seeded), then its `idring sim` at typ
    27 C: (the copy, its records)."""
    c = tree.Copy.of(SWAPPED, d, patch=SWAPPED).seed(BENCH)
    return c, c.sim(AOI, "typ", "27")


def _inverted(d):
    """The copy with cmos2cml_x1's input inverted (the pull-downs of its pair's bases gated the
    other way, MH1 by AB and MH2 by AN) in its generator and schematic alike (built and extracted
    by the copy, the rest of its bench seeded), then its `idring sim` at typ 27 C: (the copy, its
    records)."""
    c = tree.Copy.of(INVERTED, d, patch=INVERTED).seed(BENCH)
    return c, c.sim(CMOS_IN, "typ", "27")


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    """Every copy of this module in flight at once (each `idring` of a copy holds a core slot):
    {fault: future of what its job returns}."""
    for cell in sorted({cell for cell, _ in CROSSED} | set(BENCH)):    # extracted once here, before
        sim.netlist(cell)                                                # the copies are seeded from it
    jobs = {crossed_name(c, p): (_crossed, c, p) for c, p in CROSSED}
    jobs[SWAPPED] = (_swapped,)
    jobs[INVERTED] = (_inverted,)
    with runs.Pool(max_workers=len(jobs)) as pool:
        yield {name: pool.submit(fn, *args, tmp_path_factory.mktemp(name)) for name, (fn, *args) in jobs.items()}


@pytest.mark.parametrize("cell,pin", CROSSED)
def test_crossed_input_polarity_fails_function(copies, cell, pin):
    recs = copies[crossed_name(cell, pin)].result()
    bad = limits.function(recs)
    assert record.rejected(crossed_name(cell, pin), "idring.charact.limits.function", bool(bad), bad or recs)


def test_aoi21_a1_b1_swapped_in_schematic_and_layout_fails_against_the_model(copies, tmp_path):
    """The kit LVS matches the copy's layout to the copy's schematic (both wired wrong alike);
    only the function check against the Verilog model sees the cell wired wrong. The undamaged
    cell passing the same check is the session's characterisation (test_extracted.py
    test_function_matches_verilog_model), not run again here."""
    c, recs = copies[SWAPPED].result()
    r = lvs.run_lvs(c.build / "cells" / f"{AOI}.gds", c.root / "schematics" / f"{AOI}.cdl", AOI, tmp_path / "lvs")
    assert r.match, f"the fault is not the one planted: LVS of the copy fails ({r})"
    bad = limits.function(recs)
    assert record.rejected(SWAPPED, "idring.charact.limits.function", bool(bad), bad or recs)


def test_cmos2cml_input_inverted_in_schematic_and_layout_fails_against_the_model(copies, tmp_path):
    """cmos2cml_x1 with its input inverted (MH1 gated by AB, MH2 by AN), wired so in layout and
    schematic alike: the kit LVS matches them, only the function check
    against the Verilog model (Z_P = A) sees the cell compute Z_P = ~A."""
    c, recs = copies[INVERTED].result()
    r = lvs.run_lvs(c.build / "cells" / f"{CMOS_IN}.gds", c.root / "schematics" / f"{CMOS_IN}.cdl", CMOS_IN,
                    tmp_path / "lvs")
    assert r.match, f"the fault is not the one planted: LVS of the copy fails ({r})"
    bad = limits.function(recs)
    assert record.rejected(INVERTED, "idring.charact.limits.function", bool(bad), bad or recs)
