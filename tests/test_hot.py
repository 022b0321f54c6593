"""`make hot`: the fast corner and 150 C (not in CI). Breakdown and function there."""
import pytest

from idring.charact import limits, report, sim

pytestmark = pytest.mark.hot


@pytest.mark.parametrize("name", report.logic_cells())
def test_hot_corners(name):
    recs = sim.simulate(name, ["typ", "slow", "fast"], [150.0]) + sim.simulate(name, ["fast"], [-40.0, 27.0, 125.0])
    bad = limits.function(recs) + limits.vce(recs)
    assert not bad, bad
