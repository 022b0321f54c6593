"""Session set-up. The two long shared runs, the characterisation of every cell (the table) and
the kit's sign-off, start in the background as soon as the session knows that a collected test
needs them; the tests that do not need them run first, while they are in flight. Every heavy
process, background or not, waits for a core slot (idring.runs): the tests' own simulations
first, then the largest background runs, so two cores stay busy from the first test to the
last."""
import os

import pytest

from idring import runs

# The conditions the CI characterises (docs/spec.md 2): the Liberty files of these corners and
# temperatures are committed and must equal what this run regenerates (the fast corner: `make`,
# `make hot`).
from idring.charact.report import CI_CORNERS as CORNERS, CI_TEMPS as TEMPS  # noqa: E402


def _table():
    from idring.charact import table
    return table.run(CORNERS, TEMPS, progress=False)


def _signoff():
    from idring.signoff import run
    return run.signoff(jobs=int(os.environ.get("IDRING_JOBS", "0")), progress=False)


LONG_RUNS = {"table_data": _table, "records": _table, "signoff_results": _signoff}
_POOL = runs.Pool(max_workers=len(set(LONG_RUNS.values())), thread_name_prefix="idring-session")
_STARTED = {}


def _start(fn):
    if fn not in _STARTED:
        _STARTED[fn] = _POOL.submit(runs.in_background, fn)
    return _STARTED[fn]


def _needs_long_run(item) -> bool:
    return bool(set(getattr(item, "fixturenames", ())) & set(LONG_RUNS))


def pytest_collection_modifyitems(session, config, items):
    """Tests that read a long shared run go last (in their own order), so the others run while
    it is in flight."""
    items[:] = [i for i in items if not _needs_long_run(i)] + [i for i in items if _needs_long_run(i)]


@pytest.fixture(scope="session", autouse=True)
def built_cells(request):
    """Every cell built from the current code before any test reads build/cells (a clean
    checkout has no build/; a stale GDS would test old code); then the long runs the collected
    tests need are started."""
    from idring import cells
    from idring.cells import build
    out = [build.build(n) for n in cells.names()]
    wanted = {f for item in request.session.items for f in getattr(item, "fixturenames", ())}
    for name, fn in LONG_RUNS.items():
        if name in wanted:
            _start(fn)
    return out


@pytest.fixture(scope="session")
def signoff_results(built_cells):
    """One sign-off run shared by the tests that read its verdicts."""
    return _start(_signoff).result()


@pytest.fixture(scope="session")
def table_data(built_cells):
    """Every cell characterised once after extraction (FO1 bench, NLDM grid, pin capacitance)
    at CORNERS x TEMPS; the issue-3/4 checks read the bench part, the views the rest."""
    return _start(_table).result()


@pytest.fixture(scope="session")
def records(table_data):
    """{cell: [bench record]} with the FO1 arcs as "arcs" (the `idring sim` record shape)."""
    return {n: [dict(r, arcs=r["arcs_fo1"]) for c in d.values() for r in c.values()] for n, d in table_data.items()}


def by_check(res, check, target):
    hits = [r for r in res["checks"] if r["check"] == check and r["target"] == target]
    assert len(hits) == 1, f"expected exactly one {check} result for {target}, got {hits}"
    return hits[0]
