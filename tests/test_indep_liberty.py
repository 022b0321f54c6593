"""Every cell's Liberty entries at typ 27 C and slow 125 C against the independent bench
(tests/indep: its own decks and measurement on the extracted netlists), at grid point [0][2]:
delays, both rails' own transitions, timing sense, large-signal input capacitance in the
controlling context, cell_leakage_power, area; the latch's CK->Q and setup/hold, the divider's
CK->Q, the converter's arc, cmos2cml_x1's arcs from its CMOS pin A (its charge over VDD),
cml_bias's power, area and VB pin. Tolerances: docs/spec.md section
6.2. An entry the Liberty lacks, or a measurement that finds no edge, fails (CannotJudge)."""
import pytest

from indep import compare, suite


@pytest.mark.parametrize("corner,temp", compare.CONDITIONS, ids=lambda v: str(v))
@pytest.mark.parametrize("cell", suite.cells())
def test_liberty_agrees_with_the_independent_bench(cell, corner, temp):
    results = compare.compare(suite.committed(corner, temp), cell, suite.measured(cell)[(corner, temp)])
    compare.save(cell, corner, temp, results)
    bad = compare.failures(results)
    assert not bad, f"{cell} {corner} {temp:g} C, {len(bad)} of {len(results)} entries off:\n" + "\n".join(bad)
