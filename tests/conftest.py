import os

import pytest


@pytest.fixture(scope="session")
def signoff_results():
    """One parallel sign-off run shared by the tests that read its verdicts."""
    from idring.signoff import run
    return run.signoff(jobs=int(os.environ.get("IDRING_JOBS", "0")), progress=False)


def by_check(res, check, target):
    hits = [r for r in res["checks"] if r["check"] == check and r["target"] == target]
    assert len(hits) == 1, f"expected exactly one {check} result for {target}, got {hits}"
    return hits[0]
