"""The list of figures not yet met (reports/unmet.md): every figure the project states (in the
README, an issue, a kit rule, a budget) with what the checks last measured in build/, one row
for each that is missed or not measured. `.ci/run` writes and prints it at the end of every
run; `idring release` (make release) refuses while it holds a row.

A figure is measured by the run that checks it, never here: the tests and commands leave their
records in build/ (the table, the sign-off results, the ring, .ci/run's own timing) and this
module only reads them. No record: the figure is "not measured" in this tree, which is a row
too (a release is cut from a tree where everything was measured).
"""
import json
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import design, paths, spec

REPORT = paths.REPORTS / "unmet.md"
CI_CORES = spec.get("ci.cores")     # the budget's machine: .ci/run runs the tests on two cores


@dataclass
class Result:
    met: bool | None             # None: not measured in this tree
    measured: str                # what was measured, or how to measure it
    why: str = ""                # for a missed figure: where and why


@dataclass(frozen=True)
class Figure:
    key: str
    source: str                  # where the project states it
    target: str                  # the figure, with its number
    measure: Callable[[Path], Result]


def _json(p: Path):
    return json.loads(p.read_text()) if p.exists() else None


# --- measurements read from build/ -------------------------------------------------------------
def _ci(limit_s: float):
    def measure(build: Path) -> Result:
        r = _json(build / "ci" / "run.json")
        if r is None:
            return Result(None, "not measured in this tree: run .ci/run")
        text = f"{r['seconds'] / 60:.1f} min on {r['cores']} cores ({'passed' if r['status'] == 0 else 'failed'})"
        if r["cores"] > CI_CORES:
            return Result(None, text, f"measured on more than {CI_CORES} cores")
        ok = r["seconds"] <= limit_s and r["status"] == 0
        return Result(ok, text, "" if ok else ("over the budget" if r["seconds"] > limit_s else "the run failed"))
    return measure


def _table_records(build: Path) -> list:
    out = []
    for f in sorted((build / "table").glob("*.json")):
        for corner, by_t in json.loads(f.read_text()).items():
            out += list(by_t.values())
    return out


def _swing(build: Path) -> Result:
    from . import cells
    recs = [r for r in _table_records(build) if not cells.get(r["cell"]).cmos_outputs]
    if not recs:
        return Result(None, "not measured in this tree: run make test (or idring table)")
    bad = [f"{r['cell']} {r['corner']} {r['temp_C']:g} C {r['swing_mV']} mV" for r in recs
           if not r["band_mV"][0] <= r["swing_mV"] <= r["band_mV"][1]]
    lo = min(r["swing_mV"] / (design.vt(r["temp_C"]) * 1e3) for r in recs)
    hi = max(r["swing_mV"] / (design.vt(r["temp_C"]) * 1e3) for r in recs)
    return Result(not bad, f"{lo:.2f} to {hi:.2f} VT over {len(recs)} records", "; ".join(bad[:5]))


def _vce(build: Path) -> Result:
    from .charact.report import VCE_MAX
    recs = _table_records(build)
    if not recs:
        return Result(None, "not measured in this tree: run make test (or idring table)")
    worst = max(recs, key=lambda r: max(r["max_vce_V"], r["bias_max_vce_V"]))
    v = max(worst["max_vce_V"], worst["bias_max_vce_V"])
    bad = [f"{r['cell']} {r['corner']} {r['temp_C']:g} C {r['max_vce_device']} {r['max_vce_V']} V" for r in recs
           if max(r["max_vce_V"], r["bias_max_vce_V"]) >= VCE_MAX]
    return Result(not bad, f"worst {v:.3f} V ({worst['cell']} {worst['corner']} {worst['temp_C']:g} C)", "; ".join(bad[:5]))


def _ring(build: Path) -> Result:
    from .charact import ring
    r = _json(ring.record_path("cml_buf_x1", "typ", 27.0, build=build))
    if r is None:
        return Result(None, "not measured in this tree: run make test (or idring ring)")
    if not r["oscillates"]:
        return Result(False, "no oscillation", "the ring does not oscillate")
    ok = abs(r["error"]) <= r["margin"]
    return Result(ok, f"{r['freq_GHz']} GHz against {r['expected_GHz']} GHz, {r['error'] * 100:+.1f} %",
                  "" if ok else f"outside +-{r['margin'] * 100:.0f} %")


def _signoff(build: Path) -> Result:
    r = _json(build / "signoff" / "results.json")
    if r is None:
        return Result(None, "not measured in this tree: run make test (or idring signoff)")
    bad = [f"{c['check']} {c['target']}: {c['detail']}" for c in r["checks"] if not c["ok"]]
    n = sum(1 for c in r["checks"] if c["check"] in ("drc", "lvs"))
    return Result(not bad, f"{n} kit DRC/LVS verdicts, {len(bad)} failing", "; ".join(bad[:5]))


def _rc_delay(build: Path) -> Result:
    """Issue 9's target from the table's typ 27 C records against the frozen C-only figures."""
    from .charact import rctarget
    recs = {}
    for f in sorted((build / "table").glob("*.json")):
        d = json.loads(f.read_text())
        recs[f.stem] = {c: {float(t): r for t, r in v.items()} for c, v in d.items()}
    now = rctarget.measured(recs)
    if not now:
        return Result(None, "not measured in this tree: run make test (or idring table)")
    rows = rctarget.rows(now)
    bad = rctarget.misses(now)
    met = sum(1 for r in rows if r["met"])
    worst = max((r for r in rows if r["now_ps"] is not None), key=lambda r: r["now_ps"] / r["conly_ps"])
    text = (f"{met} of {len(rows)} arc figures met; worst {worst['cell']} {worst['arc']} "
            f"{worst['kind'].upper()} {worst['edge']} {worst['now_ps'] / worst['conly_ps']:.3f} x C-only")
    return Result(not bad, text, "; ".join(bad[:6]) + (f"; and {len(bad) - 6} more (reports/rc.md)" if len(bad) > 6 else ""))


def _structures(build: Path) -> Result:
    """Every case in tests/cases/: its proof, trace and kit sign-off as the last check left them."""
    from .place import signoff as psignoff
    cases = sorted((paths.ROOT / "tests" / "cases").glob("*.yaml"))
    found, bad, absent = 0, [], []
    for c in cases:
        r = _json(psignoff.record_path(c.stem, build=build))
        if r is None or set(r) != {"z3 proof", "networkx trace", "kit DRC", "kit LVS"}:
            absent.append(c.stem)
            continue
        found += 1
        bad += [f"{c.stem} {k}: {v['detail']}" for k, v in sorted(r.items()) if not v["ok"]]
    if absent:
        return Result(None, f"not measured in this tree: {', '.join(absent)} (run make test, or idring place CASE --signoff)")
    return Result(not bad, f"{found} structures, {len(bad)} failing checks", "; ".join(bad[:5]))


FIGURES = [
    Figure("ci-time-30", "issue 8", "`make test` on a clean clone, on 2 cores, in at most 30 min", _ci(30 * 60)),
    Figure("ci-time-60", "README, DEVELOPERS.md", "`.ci/run` ends within 60 min on 2 cores", _ci(60 * 60)),
    Figure("kit-signoff", "kit rules (README Sign-off)",
           "kit DRC 0 items and LVS match: every cell, the tap sandwich, the abutment arrays; every fault rejected",
           _signoff),
    Figure("swing-band", "README (swing band)", "every CML/ECL swing within 6-12 VT at every corner and temperature",
           _swing),
    Figure("vce-max", "README (breakdown)", "every npn13G2 below the model's vce_max (1.6 V) in every bench", _vce),
    Figure("ring-margin", "README (ring oscillator)",
           "extracted 5-stage cml_buf_x1 ring at typ 27 C within +-20 % of 1/(2*5*td)", _ring),
    Figure("rc-delay", "issue 9",
           "with wiring R and C extracted, every arc at typ 27 C no slower than the C-only delay of reports/table.md, "
           "area +5 % at most per cell", _rc_delay),
    Figure("structures", "issue 10",
           "every structure in tests/cases/: routes proved by z3, each net one component in the networkx trace, "
           "kit DRC 0 items, kit LVS match", _structures),
]


def evaluate(build: Path = None) -> list:
    """[(figure, result)] for every stated figure."""
    build = Path(build or paths.BUILD)
    return [(f, f.measure(build)) for f in FIGURES]


def rows(build: Path = None) -> list:
    """The figures not met (missed or not measured)."""
    return [(f, r) for f, r in evaluate(build) if r.met is not True]


def text(build: Path = None) -> str:
    ev = evaluate(build)
    missing = [(f, r) for f, r in ev if r.met is not True]
    L = ["# Figures not yet met", "",
         "Every figure the project states, against what its checks last measured in build/. Regenerate: "
         "`idring unmet` (`.ci/run` does at its end and prints it). `make release` refuses while a row stands.", ""]
    if missing:
        L += ["| figure | stated in | target | measured | why |", "|---|---|---|---|---|"]
        for f, r in missing:
            state = "not measured" if r.met is None else "missed"
            L.append(f"| {f.key} ({state}) | {f.source} | {f.target} | {r.measured} | {r.why or '-'} |")
    else:
        L.append("Every stated figure is met.")
    L += ["", f"{len(missing)} of {len(ev)} stated figures not met. Met:", ""]
    L += [f"- {f.key}: {r.measured}" for f, r in ev if r.met is True] or ["- none"]
    return "\n".join(L) + "\n"


def write(path: Path = REPORT, build: Path = None) -> Path:
    return paths.write_text(path, text(build))
