"""`make hot`: the fast corner and 150 C (not in CI). Breakdown and function there."""
import pytest

from idring.charact import report, sim

pytestmark = pytest.mark.hot


@pytest.mark.parametrize("name", report.logic_cells())
def test_hot_corners(name):
    recs = sim.simulate(name, ["typ", "slow", "fast"], [150.0]) + sim.simulate(name, ["fast"], [-40.0, 27.0, 125.0])
    for r in recs:
        assert r["function_ok"], r
        assert r["max_vce_V"] < report.VCE_MAX, r
        assert r["bias_max_vce_V"] < report.VCE_MAX, r
