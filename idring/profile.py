"""Where a test session's time went (reports/ci.md): the heavy runs it held cores for, summed by
kind from build/runs.jsonl (runs.slot logs each: one run per core, so the time is its CPU
time), beside the wall time .ci/run measured (build/ci/run.json)."""
import json
from collections import defaultdict
from pathlib import Path

from . import paths, runs
from .verdict import CannotJudge, field

REPORT = paths.REPORTS / "ci.md"
# (kind of run -> line of the profile), in the order shown
GROUPS = [
    ("characterisation: FO1 benches", lambda k, bg: k == "ngspice bench" and bg),
    ("characterisation: NLDM grids", lambda k, bg: k == "ngspice nldm" and bg),
    ("characterisation: pin capacitances", lambda k, bg: k == "ngspice pincap" and bg),
    ("extraction (kpex)", lambda k, bg: k == "kpex"),
    ("kit DRC: abutment arrays", lambda k, bg: k == "drc arrays"),
    ("kit DRC: library sheet", lambda k, bg: k == "drc sheet"),
    ("kit LVS: cells and damaged copies", lambda k, bg: k == "lvs"),
    ("kit DRC/LVS: test structures (idring place)", lambda k, bg: k == "place"),
    ("the independent bench: Liberty entries and published figures (tests/indep/)",
     lambda k, bg: k in ("ngspice indep", "ngspice fo1")),
    ("the tests' own simulations", lambda k, bg: k.startswith("ngspice")),
    ("faults: damaged copies of the tree run as idring (tests/faults/)", lambda k, bg: k == "fault"),
]


def _kind(label: str) -> str:
    tool, what = (label.split(" ", 2) + ["", ""])[:2]
    if tool in ("drc", "lvs") and what.startswith("place_"):
        return "place"
    if tool == "drc":
        return "drc arrays" if what.startswith("abutment_array") else "drc sheet"
    if tool in ("lvs", "kpex", "fault"):
        return tool
    return f"{tool} {what}"


def _json(p: Path, what: str):
    """A JSON text, or CannotJudge naming the file: a garbled log is never a profile of nothing."""
    try:
        return json.loads(p.read_text() if isinstance(p, Path) else p)
    except ValueError as e:
        raise CannotJudge(f"{what} is not JSON ({e})") from None


def rows(build: Path = None) -> list:
    """[(line, runs, core-seconds)] of the last session's heavy runs."""
    build = Path(build or paths.BUILD)
    log = build / runs.LOG.name
    lines = log.read_text().splitlines() if log.exists() else []
    out = defaultdict(lambda: [0, 0.0])
    for n, ln in enumerate(lines, 1):
        if not ln.strip():
            continue
        r = _json(ln, f"{log} line {n}")
        where = f"{log} line {n}"
        k = _kind(field(r, "label", where))
        line = next((g for g, test in GROUPS if test(k, field(r, "background", where))), "other")
        out[line][0] += 1
        out[line][1] += field(r, "seconds", where)
    return [(g, *out[g]) for g, _ in GROUPS + [("other", None)] if g in out]


def text(build: Path = None) -> str:
    build = Path(build or paths.BUILD)
    run = build / "ci" / "run.json"
    ci = _json(run, str(run)) if run.exists() else None
    if ci is not None:
        for k in ("seconds", "cores", "status"):
            field(ci, k, str(run))
    rs = rows(build)
    heavy = sum(s for _, _, s in rs)
    L = ["# Where the CI time goes", "",
         "Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex "
         "and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.", ""]
    if ci:
        L += [f"`make test`: {ci['seconds'] / 60:.1f} min wall on {ci['cores']} cores "
              f"({ci['cores'] * ci['seconds'] / 60:.0f} core-min), exit {ci['status']}.", ""]
    L += ["| runs of | runs | core-min | share |", "|---|---|---|---|"]
    budget = ci["cores"] * ci["seconds"] if ci else heavy
    for g, n, s in rs:
        L.append(f"| {g} | {n} | {s / 60:.1f} | {100 * s / budget:.0f} % |")
    if ci:
        rest = budget - heavy
        L.append(f"| set-up, Python (layouts, measurements, tests), idle cores | - | {rest / 60:.1f} | "
                 f"{100 * rest / budget:.0f} % |")
    return "\n".join(L) + "\n"


def write(path: Path = REPORT, build: Path = None) -> Path:
    return paths.write_text(path, text(build))
