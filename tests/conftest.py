import os

import pytest

# The conditions the CI characterises: the Liberty files of these corners and temperatures are
# committed and must equal what this run regenerates; fast and 150 C are `make hot`'s.
CORNERS = ["typ", "slow"]
TEMPS = [-40.0, 27.0, 125.0]


@pytest.fixture(scope="session", autouse=True)
def built_cells():
    """Every cell built from the current code before any test reads build/cells (a clean
    checkout has no build/; a stale GDS would test old code)."""
    from idring import cells
    from idring.cells import build
    return [build.build(n) for n in cells.names()]


@pytest.fixture(scope="session")
def signoff_results():
    """One parallel sign-off run shared by the tests that read its verdicts."""
    from idring.signoff import run
    return run.signoff(jobs=int(os.environ.get("IDRING_JOBS", "0")), progress=False)


@pytest.fixture(scope="session")
def table_data():
    """Every cell characterised once after extraction (FO1 bench, NLDM grid, pin capacitance)
    at CORNERS x TEMPS; the issue-3/4 checks read the bench part, the views the rest."""
    from idring.charact import table
    return table.run(CORNERS, TEMPS, progress=False)


@pytest.fixture(scope="session")
def records(table_data):
    """{cell: [bench record]} with the FO1 arcs as "arcs" (the `idring sim` record shape)."""
    return {n: [dict(r, arcs=r["arcs_fo1"]) for c in d.values() for r in c.values()] for n, d in table_data.items()}


def by_check(res, check, target):
    hits = [r for r in res["checks"] if r["check"] == check and r["target"] == target]
    assert len(hits) == 1, f"expected exactly one {check} result for {target}, got {hits}"
    return hits[0]
