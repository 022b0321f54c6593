"""`make hot`: the fast corner and 150 C (not in CI). Function, swing and breakdown there.

Each cell's records of this run go to build/checks/hot/<cell>.json before its verdict, so a
failing cell is recorded too; `make hot` then writes reports/hot.json from them (idring/unmet.py:
the run named, the swing and Vce per cell and condition), which the list of figures not yet met
reads. The records also go to build/sim/<cell>.json, where `idring check breakdown --hot` finds
them instead of simulating the same conditions again."""
import shutil

import pytest

from idring import cells, paths, runs, unmet
from idring.charact import limits, report, sim

pytestmark = pytest.mark.hot


@pytest.fixture(scope="module", autouse=True)
def fresh_records():
    """This run's records only: a cell whose test did not run leaves no record of an earlier run."""
    shutil.rmtree(paths.BUILD / unmet.HOT_RECORDS, ignore_errors=True)


def hot_verdict(name: str, recs: list) -> list:
    """Function and breakdown of every cell; the swing band of every CML/ECL output (a converter's
    CMOS output is judged by its own figures, not the band)."""
    bad = limits.function(recs) + limits.vce(recs)
    return bad if cells.get(name).cmos_outputs else bad + limits.swing(recs)


@pytest.mark.parametrize("name", report.logic_cells())
def test_hot_corners(name):
    conds = unmet.hot_conditions()
    with runs.Pool(max_workers=len(conds)) as pool:       # every condition in flight; each waits for a core
        recs = [r for rs in pool.map(lambda ct: sim.simulate(name, [ct[0]], [ct[1]]), conds) for r in rs]
    sim.save(name, recs)
    unmet.save_hot(name, recs)
    bad = hot_verdict(name, recs)
    assert not bad, bad
