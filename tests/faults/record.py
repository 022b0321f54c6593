"""Each fault test leaves its verdict where the list of figures not yet met reads it
(build/checks/faults/<fault>.json): the fixed list of docs/faults.md, every fault rejected by its
check. A fault whose test did not run, or crashed before its verdict, leaves no record: the list
says so, it never counts as rejected."""
import json

from idring import paths, unmet

DIR = paths.BUILD / unmet.FAULT_RECORDS            # where the list of figures reads them


def rejected(fault: str, check: str, rejected: bool, detail: str) -> bool:
    """Record whether `check` rejected the damaged copy `fault`; returns `rejected` for the
    test's own assert."""
    rec = {"fault": fault, "check": check, "rejected": bool(rejected), "detail": str(detail)[:2000]}
    paths.write_text(DIR / f"{fault}.json", json.dumps(rec, indent=1))
    return bool(rejected)
