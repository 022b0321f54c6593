"""Where a test session's time went (reports/ci.md): the heavy runs it held cores for, summed by
kind from build/runs.jsonl (runs.slot logs each: one run per core, so the time is its CPU
time), beside the wall time .ci/run measured (build/ci/run.json)."""
import json
from collections import defaultdict
from pathlib import Path

from . import paths, runs

REPORT = paths.REPORTS / "ci.md"
# (kind of run -> line of the profile), in the order shown
GROUPS = [
    ("characterisation: FO1 benches", lambda k, bg: k == "ngspice bench" and bg),
    ("characterisation: NLDM grids", lambda k, bg: k == "ngspice nldm" and bg),
    ("characterisation: pin capacitances", lambda k, bg: k == "ngspice pincap" and bg),
    ("extraction (kpex)", lambda k, bg: k == "kpex"),
    ("kit DRC: abutment arrays", lambda k, bg: k == "drc arrays"),
    ("kit DRC: library sheet", lambda k, bg: k == "drc sheet"),
    ("kit LVS: cells and fault copies", lambda k, bg: k == "lvs"),
    ("kit DRC/LVS: test structures (idring place)", lambda k, bg: k == "place"),
    ("the tests' own simulations", lambda k, bg: k.startswith("ngspice")),
]


def _kind(label: str) -> str:
    tool, what = (label.split(" ", 2) + ["", ""])[:2]
    if tool in ("drc", "lvs") and what.startswith("place_"):
        return "place"
    if tool == "drc":
        return "drc arrays" if what.startswith("abutment_array") else "drc sheet"
    if tool in ("lvs", "kpex"):
        return tool
    return f"{tool} {what}"


def rows(build: Path = None) -> list:
    """[(line, runs, core-seconds)] of the last session's heavy runs."""
    build = Path(build or paths.BUILD)
    log = build / runs.LOG.name
    recs = [json.loads(ln) for ln in log.read_text().splitlines() if ln.strip()] if log.exists() else []
    out = defaultdict(lambda: [0, 0.0])
    for r in recs:
        k = _kind(r["label"])
        line = next((g for g, test in GROUPS if test(k, r["background"])), "other")
        out[line][0] += 1
        out[line][1] += r["seconds"]
    return [(g, *out[g]) for g, _ in GROUPS + [("other", None)] if g in out]


def text(build: Path = None) -> str:
    build = Path(build or paths.BUILD)
    ci = json.loads((build / "ci" / "run.json").read_text()) if (build / "ci" / "run.json").exists() else None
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
