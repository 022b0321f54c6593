"""The list of figures not yet met (reports/unmet.md): every figure docs/spec.md states with what
the checks last measured in build/, one row for each that is missed, not measured, or cannot be
judged. `.ci/run` writes and prints it at the end of every run; `idring release` (make release)
refuses while it holds a row.

A figure is measured by the run that checks it, never here: the tests and commands leave their
records in build/ (the table, the bias sweep, the sign-off results, the ring, .ci/run's own
timing) and this module only reads them, judging each with the function the tests use
(idring/charact/limits.py). No record: the figure is "not measured" in this tree, which is a row
too (a release is cut from a tree where everything was measured). A record that is not JSON or
lacks a field the verdict reads: "cannot judge", a row as well, and the other figures are still
listed (a crash of one figure's reading never hides the list).

Besides the figures: every item of the mission (docs/spec.md 11: each cell, command, structure,
view and check, with the record that shows it built; "not built" with the reason the document
gives while nothing in the tree writes it), every fault of the fixed list of docs/faults.md (the
verdict its test left in build/checks/faults/<fault>.json: a fault not rejected, or without its
verdict, is a row), and the figures of `make hot` (the fast corner and 150 C) from its last
recorded run, reports/hot.json, which names the run ("not run" while there is none).
"""
import json
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import design, paths, spec
from .verdict import CannotJudge, field, need, read_json

REPORT = paths.REPORTS / "unmet.md"
NOT_MEASURED, CANNOT_JUDGE = "not measured", "cannot judge"
CI_CORES = spec.get("ci.cores")     # the budget's machine (docs/spec.md 10)


@dataclass
class Result:
    met: bool | None             # None: no verdict (not measured, or the records cannot be judged)
    measured: str                # what was measured, or how to measure it
    why: str = ""                # for a missed figure: where and why
    unknown: str = NOT_MEASURED  # with met None: NOT_MEASURED or CANNOT_JUDGE

    @property
    def state(self) -> str:
        return "met" if self.met is True else "missed" if self.met is False else self.unknown


def cannot_judge(why: str) -> Result:
    return Result(None, f"{CANNOT_JUDGE}: {why}", unknown=CANNOT_JUDGE)


def not_measured(how: str) -> Result:
    return Result(None, f"{NOT_MEASURED} in this tree: {how}")


def table_rows(doc: Path) -> list:
    """[(section, {column: cell})] of every row of every Markdown table in `doc` (spec.tables: the
    columns named by the table's header row, the section the numbered heading above it)."""
    return [(section, dict(zip(cols, cells))) for section, cols, body in spec.tables(Path(doc).read_text())
            for _, cells in body]


def section_of(key: str, doc: Path = spec.DOC) -> str:
    """The docs/spec.md section whose table states `key` ("4.1", "10"): the "stated in" column is
    read from the document, so a renumbered section is followed, not copied."""
    for section, row in table_rows(doc):
        if row.get("key") == key:
            if section is None:
                raise spec.SpecError(f"{key} is stated before any numbered section of docs/spec.md")
            return section
    raise spec.SpecError(f"docs/spec.md states no {key!r}")


@dataclass(frozen=True)
class Figure:
    key: str
    spec_key: str                # the docs/spec.md row that states it (its section is "stated in")
    target: str                  # the figure, with its numbers from docs/spec.md
    measure: Callable[[Path], Result]
    stated_in: str = ""          # where a figure not of docs/spec.md is stated (docs/faults.md)

    @property
    def source(self) -> str:
        return self.stated_in or f"docs/spec.md {section_of(self.spec_key)}"


def _load(p: Path):
    """The JSON of `p`, None when it does not exist; CannotJudge when it is not JSON."""
    return read_json(p) if p.exists() else None


def _number(rec: dict, key: str, where: str) -> float:
    v = field(rec, key, where)
    need(isinstance(v, (int, float)) and not isinstance(v, bool), f"{where}: {key} is {v!r}, not a number")
    return v


def _first(bad: list, n: int = 5) -> str:
    return "; ".join(bad[:n]) + (f"; and {len(bad) - n} more" if len(bad) > n else "")


# --- CI time (docs/spec.md 10) -------------------------------------------------------------------
def ci_time(run: dict, limit_min: float) -> Result:
    """.ci/run's record against a limit in minutes: at most the limit, on at most ci.cores cores,
    with make test passing. More cores than the budget's machine is no measurement of it."""
    need(isinstance(run, dict), f"run.json holds {type(run).__name__}, not a record")
    seconds = _number(run, "seconds", "run.json")
    cores = _number(run, "cores", "run.json")
    status = _number(run, "status", "run.json")
    text = f"{seconds / 60:.1f} min on {cores} cores ({'passed' if status == 0 else f'failed, exit {status}'})"
    if cores > CI_CORES:
        return Result(None, text, f"measured on more than {CI_CORES} cores")
    over = seconds > limit_min * 60
    ok = not over and status == 0
    why = "; ".join(w for w, bad in ((f"over {limit_min} min", over), ("make test failed", status != 0)) if bad)
    return Result(ok, text, why)


def _ci(key: str):
    def measure(build: Path) -> Result:
        run = _load(build / "ci" / "run.json")
        if run is None:
            return not_measured("run .ci/run")
        return ci_time(run, spec.get(key))
    return measure


# --- the table's records: swing (4.1), breakdown (4.2) ------------------------------------------------
def table_records(build: Path, names: list | None = None) -> tuple:
    """(records, absent): every record of build/table/<cell>.json for each cell of the library's
    table (or of `names`), and what is absent of it (a cell without its table, a CI corner and
    temperature without its record). CannotJudge on a table that is not JSON or not
    {corner: {temp: record}}."""
    from .charact import report
    recs, absent = [], []
    for name in (report.logic_cells() if names is None else names):
        d = _load(build / "table" / f"{name}.json")
        if d is None:
            absent.append(f"{name} (no build/table/{name}.json)")
            continue
        need(isinstance(d, dict) and all(isinstance(v, dict) for v in d.values()),
             f"build/table/{name}.json is not {{corner: {{temperature: record}}}}")
        for corner, by_t in d.items():
            for t, r in by_t.items():
                need(isinstance(r, dict), f"build/table/{name}.json {corner} {t}: not a record")
                recs.append(r)
        for corner in report.CI_CORNERS:
            have = {float(t) for t in d.get(corner, {})}
            absent += [f"{name} {corner} {t:g} C" for t in report.CI_TEMPS if t not in have]
    return recs, absent


def _judged(build: Path, gate, records_of, describe) -> Result:
    """A figure of the table's records: gate(records) -> failures (the tests' function),
    describe(records) -> what was measured. Missed if any record fails; otherwise not measured
    while a cell or condition is absent."""
    recs, absent = table_records(build)
    recs = records_of(recs)
    if not recs:
        return not_measured("run make test (or idring table)")
    return verdict(describe(recs), gate(recs), absent, "run make test (or idring table)")


def verdict(text: str, bad: list, absent: list, how: str) -> Result:
    """Missed when anything judged failed (naming what was absent too); otherwise not measured
    while anything the figure needs is absent; met only when everything was there and passed."""
    if bad:
        return Result(False, text, _first(bad) + (f"; not measured: {_first(absent)}" if absent else ""))
    if absent:
        return Result(None, f"{text}; {NOT_MEASURED}: {_first(absent)}", how)
    return Result(True, text)


def vt_range(records: list) -> tuple:
    """(least, greatest) swing in VT at each record's temperature."""
    x = [float(r["swing_mV"]) / (design.vt(float(r["temp_C"])) * 1e3) for r in records]
    return min(x), max(x)


def _vce_of(r: dict) -> float:
    """The greatest of a record's Vce terms (limits.VCE_TERMS: the cell's and its bias cell's)."""
    from .charact import limits
    return max(float(r[key]) for key, _ in limits.VCE_TERMS)


def worst_vce(records: list) -> tuple:
    """(volts, record) of the greatest Vce of any cell or bias cell device."""
    worst = max(records, key=_vce_of)
    return _vce_of(worst), worst



def cml_records(recs: list) -> list:
    """The records of cells with CML/ECL outputs (a converter's CMOS output is not judged against the band)."""
    from . import cells
    return [r for r in recs if not cells.get(field(r, "cell")).cmos_outputs]


def swing_text(recs: list) -> str:
    lo, hi = vt_range(recs)
    return f"{lo:.2f} to {hi:.2f} VT over {len(recs)} records"


def vce_text(recs: list) -> str:
    from .charact import limits
    v, r = worst_vce(recs)
    return f"worst {v:.3f} V ({limits.where_of(r)})"


def _swing(build: Path) -> Result:
    from .charact import limits
    return _judged(build, limits.swing, cml_records, swing_text)


def _vce(build: Path) -> Result:
    from .charact import limits
    return _judged(build, limits.vce, list, vce_text)


def least_vdd(records: list) -> tuple:
    """(uA, record) of the least VDD current of any converter state."""
    worst = min(records, key=lambda r: float(r["vdd_uA_min"]))
    return float(worst["vdd_uA_min"]), worst


def _vdd_draw(build: Path) -> Result:
    from . import cells
    from .charact import limits

    def cmos(recs):
        return [r for r in recs if cells.get(field(r, "cell")).cmos_outputs]

    def text(recs):
        i, r = least_vdd(recs)
        return f"least {i:g} uA ({limits.where_of(r)})"
    return _judged(build, limits.vdd_draw, cmos, text)


# --- the tie cells' DC test (docs/spec.md 4.8) -----------------------------------------------------
def tie_gates(recs: list) -> list:
    """The failures of the tie cells' records: each rail within levels.match of the family
    buffer's level, the same levels from the opposite start, the Verilog constant, the swing
    band and Vce (the gates tests/test_tie.py judges them by)."""
    from .charact import levelmatch, limits, tiebench
    return (levelmatch.check(recs) + tiebench.settled(recs) + limits.function(recs) + limits.swing(recs)
            + limits.vce(recs))


def tie_text(recs: list) -> str:
    from .charact import levelmatch, limits
    parts = []
    for rail in levelmatch.RAILS:
        d, r = levelmatch.worst(recs, rail)
        parts.append(f"{rail} rail at most {abs(d):.2f} mV from the buffer's ({limits.where_of(r)})")
    return f"{'; '.join(parts)}; {len(recs)} records"


def _tie(build: Path) -> Result:
    from .charact import tiebench
    recs, absent = table_records(build, tiebench.ties())
    if not recs:
        return not_measured("run make test (or idring table)")
    return verdict(tie_text(recs), tie_gates(recs), absent, "run make test (or idring table)")


# --- a CMOS input: its thresholds and levels (docs/spec.md 4.8) -------------------------------------
def cmos_in_gates(recs: list) -> list:
    """The failures of a CMOS-input cell's records (cmos2cml_x1): VIL/VIH (limits.cmos_in) and each
    DC state's rails within levels.match of cml_buf_x1's (cmosin.levels_check)."""
    from .charact import cmosin, limits
    return limits.cmos_in(recs) + cmosin.levels_check(recs)


def cmos_in_text(recs: list) -> str:
    vil = [float(r["vil_V"]) for r in recs if isinstance(r.get("vil_V"), (int, float))]
    vih = [float(r["vih_V"]) for r in recs if isinstance(r.get("vih_V"), (int, float))]
    parts = [f"VIL {min(vil):.3f} to {max(vil):.3f} V" if vil else "no VIL",
             f"VIH {min(vih):.3f} to {max(vih):.3f} V" if vih else "no VIH"]
    return f"{', '.join(parts)}; {len(recs)} records"


def _cmos_in(build: Path) -> Result:
    from . import cells
    recs, absent = table_records(build, [n for n in cells.names() if cells.get(n).cmos_inputs])
    if not recs:
        return not_measured("run make test (or idring table)")
    return verdict(cmos_in_text(recs), cmos_in_gates(recs), absent, "run make test (or idring table)")


# --- bias against its hand value (docs/spec.md 4.4) -------------------------------------------------
BIAS_SWEEP = Path("checks") / "bias_sweep.json"


def _bias_hand(build: Path) -> Result:
    """The bias sweep's records (build/checks/bias_sweep.json) judged by limits.bias_hand; the
    sweep must reach both ends of the CI temperatures at every CI corner."""
    from .charact import limits, report
    recs = _load(build / BIAS_SWEEP)
    if recs is None:
        return not_measured("run make test (the bias sweep's test writes build/checks/bias_sweep.json)")
    need(isinstance(recs, list) and all(isinstance(r, dict) for r in recs), "bias_sweep.json holds no list of records")
    bad = limits.bias_hand(recs)
    lo, hi = limits.hand_ratio_range(recs)
    text = f"{lo:.3f} to {hi:.3f} x the hand value over {len(recs)} records"
    absent = []
    for corner in report.CI_CORNERS:
        temps = [float(field(r, "temp_C")) for r in recs if field(r, "corner") == corner]
        for t in (min(report.CI_TEMPS), max(report.CI_TEMPS)):
            if t not in temps:
                absent.append(f"{corner} {t:g} C")
    return verdict(text, bad, absent, "the sweep does not reach them")


# --- ring (docs/spec.md 4.5) -------------------------------------------------------------------------
def _ring(build: Path) -> Result:
    from .charact import limits, ring
    r = _load(ring.record_path("cml_buf_x1", "typ", 27.0, build=build))
    if r is None:
        return not_measured("run make test (or idring ring)")
    bad = limits.ring(r)
    text = (f"{r.get('freq_GHz')} GHz against {r.get('expected_GHz')} GHz, {r['error'] * 100:+.1f} %"
            if r["oscillates"] else "no oscillation")
    return Result(not bad, text, _first(bad))


# --- kit sign-off (docs/spec.md 6) -------------------------------------------------------------------
# the verdicts of the kit's runs and of the checks beside them; the cut rule (docs/spec.md 5) is
# a figure of its own (layout-cuts), so a cell short of cuts does not hide a kit verdict; the
# damaged copies each check must reject are the fixed list of docs/faults.md, a figure each
KIT_CHECKS = ("drc", "lvs", "template", "kit-xor")


def signoff_absent(checks: list, names: list) -> list:
    """What a sign-off must hold and `checks` lacks: the kit DRC of every cell, the kit LVS of
    every cell with devices, the template and kit-XOR checks of every cell, the DRC of every
    tapless cell between taps and of the abutment arrays."""
    from . import cells
    have = {(c["check"], c["target"]) for c in checks}
    absent = [f"kit DRC of {n}" for n in names if ("drc", n) not in have]
    absent += [f"kit LVS of {n}" for n in names if cells.get(n).has_devices and ("lvs", n) not in have]
    absent += [f"{k} of {n}" for k in ("template", "kit-xor") for n in names if (k, n) not in have]
    absent += [f"kit DRC of {n} between taps" for n in names
               if cells.get(n).tap == "tapless" and ("drc", f"{n}_between_taps") not in have]
    if len(names) > 1 and not any(c == "drc" and t.startswith("abutment_array") for c, t in have):
        absent.append("kit DRC of the abutment arrays")
    return absent


def cuts_absent(checks: list, names: list) -> list:
    have = {c["target"] for c in checks if c["check"] == "cuts"}
    return [f"the cut rule of {n}" for n in names if n not in have]


def _signoff_checks(build: Path, kinds: tuple) -> list:
    """The sign-off's verdicts of these kinds from build/signoff/results.json, each checked to be
    a record with a boolean verdict; None when there is no results file."""
    r = _load(build / "signoff" / "results.json")
    if r is None:
        return None
    need(isinstance(r, dict) and isinstance(r.get("checks"), list), "results.json has no list of checks")
    need(r["checks"], "results.json holds no verdict")
    mine = [c for c in r["checks"] if not isinstance(c, dict) or c.get("check") in kinds]
    need(mine, f"results.json holds no verdict of {', '.join(kinds)}")
    return mine


def _signoff(build: Path) -> Result:
    return _judge_signoff(build, KIT_CHECKS, signoff_absent, "kit DRC/LVS verdicts",
                          lambda cs: sum(1 for c in cs if c["check"] in ("drc", "lvs")))


def _cuts(build: Path) -> Result:
    return _judge_signoff(build, ("cuts",), cuts_absent, "cells judged", len)


def _judge_signoff(build: Path, kinds: tuple, absent_of, noun: str, count) -> Result:
    from . import cells
    checks = _signoff_checks(build, kinds)
    if checks is None:
        return not_measured("run make test (or idring signoff)")
    for c in checks:
        where = f"results.json {c.get('check', '?')} {c.get('target', '?')}" if isinstance(c, dict) else "results.json"
        need(isinstance(c, dict), f"{where}: not a record")
        field(c, "check", where), field(c, "target", where)
        need(isinstance(field(c, "ok", where), bool), f"{where}: ok is {c['ok']!r}")
    bad = [f"{c['check']} {c['target']}: {c.get('detail', '')}" for c in checks if not c["ok"]]
    absent = absent_of(checks, cells.names())
    text = f"{count(checks)} {noun}, {len(bad)} failing"
    unjudged = [c for c in checks if not c["ok"] and c.get("cannot_judge")]
    if bad and len(unjudged) == len(bad) and not absent:      # nothing failed that could be judged
        return Result(None, f"{CANNOT_JUDGE}: {text}", _first(bad), unknown=CANNOT_JUDGE)
    return verdict(text, bad, absent, "run make test (or idring signoff)")


# --- wiring resistance (docs/spec.md 4.6) ---------------------------------------------------------------
def worst_ratio(rows: list) -> dict:
    """The measured arc row slowest against its C-only figure."""
    return max((r for r in rows if r["now_ps"] is not None), key=lambda r: r["now_ps"] / r["conly_ps"])


def _rc_delay(build: Path) -> Result:
    """The table's typ 27 C records against the frozen C-only figures (rctarget, as its test)."""
    from .charact import rctarget
    recs = {}
    for f in sorted((build / "table").glob("*.json")):
        d = _load(f)
        need(isinstance(d, dict) and all(isinstance(v, dict) for v in d.values()),
             f"build/table/{f.name} is not {{corner: {{temperature: record}}}}")
        recs[f.stem] = {c: {float(t): r for t, r in v.items()} for c, v in d.items()}
    now = rctarget.measured(recs)
    if not now:
        return not_measured("run make test (or idring table)")
    rows = rctarget.rows(now)
    bad = rctarget.misses(now)
    met = sum(1 for r in rows if r["met"])
    w = worst_ratio(rows)
    text = (f"{met} of {len(rows)} arc figures met; worst {w['cell']} {w['arc']} "
            f"{w['kind'].upper()} {w['edge']} {w['now_ps'] / w['conly_ps']:.3f} x C-only")
    return Result(not bad, text, _first(bad, 6) + (" (reports/rc.md)" if len(bad) > 6 else ""))


# --- test structures (docs/spec.md 7) -------------------------------------------------------------------
def _structures(build: Path) -> Result:
    """Every case in tests/cases/: its proof, trace and kit sign-off as the last check left them,
    judged by place/signoff.failures."""
    from .place import signoff as psignoff
    cases = sorted((paths.ROOT / "tests" / "cases").glob("*.yaml"))
    found, bad, absent = 0, [], []
    for c in cases:
        r = _load(psignoff.record_path(c.stem, build=build))
        if r is None:
            absent.append(c.stem)
            continue
        try:
            bad += [f"{c.stem} {f}" for f in psignoff.failures(r)]
        except CannotJudge as e:
            raise CannotJudge(f"{c.stem}: {e}") from None
        found += 1
    text = f"{found} structures, {len(bad)} failing checks"
    if bad:
        return Result(False, text, _first(bad) + (f"; not measured: {', '.join(absent)}" if absent else ""))
    if absent or not cases:
        return not_measured(f"{', '.join(absent) or 'no case in tests/cases'} "
                            "(run make test, or idring place CASE --signoff)")
    return Result(True, text)


# --- the mission's items (docs/spec.md 11): each built, or a row ------------------------------------------
MISSION = "mission."
NOT_BUILT = "not built"
GDS_HEADER = b"\x00\x06\x00\x02"          # a GDS stream opens with its HEADER record


def mission_rows(doc: Path = spec.DOC) -> list:
    """[(key, {column: cell})] of every mission item docs/spec.md states, in its order."""
    return [(row["key"], row) for _, row in table_rows(doc) if row.get("key", "").startswith(MISSION)]


def _placeholders() -> dict:
    """What each placeholder of a record's path stands for (docs/spec.md 11)."""
    from . import cells
    from .charact import report
    from .views import liberty
    return {"cell": lambda: cells.names(), "logic_cell": report.logic_cells,
            "case": lambda: sorted(p.stem for p in (paths.ROOT / "tests" / "cases").glob("*.yaml")),
            "lib": lambda: [liberty.lib_name(c, t) for c in spec.words("conditions.library_corners")
                            for t in spec.floats("conditions.library_temps")]}


def record_paths(template: str) -> list:
    """Every record a mission item's path names, its placeholder (at most one) expanded."""
    names = re.findall(r"\{(\w+)\}", template)
    need(len(names) <= 1, f"{template}: more than one placeholder")
    if not names:
        return [template]
    fill = _placeholders().get(names[0])
    need(fill is not None, f"{template}: no placeholder {{{names[0]}}} (docs/spec.md 11 names them)")
    return [template.replace(f"{{{names[0]}}}", v) for v in fill()]


def record_file(path_text: str, build: Path, root: Path) -> Path:
    """`build/...` is read from the build folder, anything else from the tree (a committed view)."""
    head, _, rest = path_text.partition("/")
    return build / rest if head == "build" else root / path_text


def check_record(p: Path) -> None:
    """CannotJudge unless `p` is what its kind must be: JSON holding something, a GDS stream, a
    text that is not empty."""
    if p.suffix == ".json":
        need(read_json(p) not in (None, {}, []), f"{p.name}: an empty record")
    elif p.suffix == ".gds":
        need(p.read_bytes()[:4] == GDS_HEADER, f"{p.name}: not a GDS stream")
    else:
        need(p.read_text(errors="replace").strip() != "", f"{p.name}: empty")


def mission_item(row: dict, build: Path, root: Path = None) -> Result:
    """Built when every record the item names is there and readable; otherwise "not built" when
    docs/spec.md names no writer of it ("none: why"), "not measured" when its writer did not run."""
    where = f"docs/spec.md {row.get('key', '?')}"
    template, writer = field(row, "value", where), field(row, "written by", where)
    files = [(t, record_file(t, build, Path(root or paths.ROOT))) for t in record_paths(template)]
    absent = [t for t, f in files if not f.exists()]
    for t, f in files:
        if f.exists():
            check_record(f)
    none = re.match(r"none:\s*(.*)", writer)
    if none:
        if len(absent) < len(files):
            return cannot_judge(f"{_first([t for t, f in files if f.exists()], 3)} exists, yet docs/spec.md 11 "
                                "names nothing that writes it")
        return Result(None, f"{NOT_BUILT}: {none.group(1)}", f"no {template}", unknown=NOT_BUILT)
    if absent:
        return not_measured(f"{_first(absent, 3)} absent (written by {writer})")
    return Result(True, f"built: {template}" + (f" ({len(files)} records)" if len(files) > 1 else ""))


def mission_figures(doc: Path = spec.DOC) -> list:
    return [Figure(key, key, row.get("what", "?"), lambda build, row=row: mission_item(row, build))
            for key, row in mission_rows(doc)]


# --- the fixed list of faults (docs/faults.md): each rejected by its check ----------------------------------
FAULTS_DOC = paths.ROOT / "docs" / "faults.md"
FAULT_RECORDS = Path("checks") / "faults"
FAULT_COLUMNS = ("fault", "planted by", "must be rejected by", "test")


def fault_rows(doc: Path = FAULTS_DOC) -> list:
    """The rows of docs/faults.md's table, each checked to carry every column; CannotJudge on a
    table that does not."""
    rows = [row for _, row in table_rows(doc) if "fault" in row]
    for row in rows:
        need(all(row.get(c) for c in FAULT_COLUMNS), f"docs/faults.md: a row without {', '.join(FAULT_COLUMNS)}: {row}")
    return rows


def fault_verdict(fault: str, test: str, build: Path) -> Result:
    """The verdict tests/faults/record.py left: {fault, check, rejected, detail}."""
    rec = _load(build / FAULT_RECORDS / f"{fault}.json")
    if rec is None:
        return not_measured(f"no build/checks/faults/{fault}.json (run {test})")
    where = f"build/checks/faults/{fault}.json"
    need(isinstance(rec, dict), f"{where}: not a record")
    need(field(rec, "fault", where) == fault, f"{where}: the verdict of {rec['fault']!r}, not {fault!r}")
    check, rejected, detail = field(rec, "check", where), field(rec, "rejected", where), field(rec, "detail", where)
    need(isinstance(rejected, bool), f"{where}: rejected is {rejected!r}")
    if rejected:
        return Result(True, f"rejected by {check}")
    return Result(False, f"not rejected by {check}", str(detail)[:300] or "-")


def fault_figures(doc: Path = FAULTS_DOC) -> list:
    """One figure a fault of the fixed list; a list that is missing, garbled or empty is one row
    that cannot be judged (an empty list is not every fault rejected)."""
    def unreadable(why):
        return [Figure("faults", "", "every fault of docs/faults.md rejected by its check",
                       lambda build: cannot_judge(why), stated_in="docs/faults.md")]
    if not Path(doc).exists():
        return unreadable("docs/faults.md is missing")
    try:
        rows = fault_rows(doc)
    except CannotJudge as e:
        return unreadable(str(e))
    if not rows:
        return unreadable("docs/faults.md lists no fault")
    return [Figure(f"fault {r['fault']}", "", f"rejected by {r['must be rejected by']} (planted by {r['planted by']})",
                   lambda build, r=r: fault_verdict(r["fault"], r["test"], build), stated_in="docs/faults.md")
            for r in rows]


# --- make hot: the fast corner and 150 C (docs/spec.md 2, conditions.hot_*) ----------------------------
# tests/test_hot.py leaves each cell's records of the run in build/checks/hot/<cell>.json; `make hot`
# then writes reports/hot.json (committed): the run named (commit, command, cores, date, time, exit
# status) and the swing and Vce figures per cell and condition. The list reads that last recorded
# run and judges it with the functions the hot test uses (limits.function, swing, vce).
HOT_RECORDS = Path("checks") / "hot"
HOT_REPORT = paths.REPORTS / "hot.json"
HOT_FIELDS = ("cell", "corner", "temp_C", "function_ok", "swing_mV", "max_vce_V", "max_vce_device",
              "bias_max_vce_V", "bias_max_vce_device")
NOT_RUN = "not run"


def hot_conditions() -> list:
    """[(corner, temperature)] of `make hot` that CI does not judge: the fast corner, and 150 C."""
    from .charact import report
    return [(c, t) for c in report.HOT_CORNERS for t in report.HOT_TEMPS
            if c not in report.CI_CORNERS or t not in report.CI_TEMPS]


def save_hot(name: str, recs: list, build: Path = None) -> Path:
    """build/checks/hot/<cell>.json: the records of one cell's hot run."""
    path = Path(build or paths.BUILD) / HOT_RECORDS / f"{name}.json"
    return paths.write_text(path, json.dumps(recs, indent=1) + "\n")


def commit_of(root: Path) -> str:
    """HEAD's short hash, "with uncommitted changes" when the work tree has any; CannotJudge when
    git cannot tell."""
    import subprocess
    p = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    need(p.returncode == 0, f"git rev-parse in {root} exited {p.returncode}: {p.stderr.strip()}")
    return p.stdout.strip() + (" with uncommitted changes" if tree_dirty(root) else "")


def hot_run(command: str, status: int, seconds: float, root: Path = None) -> dict:
    """What names a run: the commit it ran on, the command, the cores it was given, its date
    (UTC, when its report is written: at its end), wall time and exit status."""
    import datetime
    import os
    return {"commit": commit_of(root or paths.ROOT), "command": command,
            "cores": ",".join(str(c) for c in sorted(os.sched_getaffinity(0))),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "seconds": round(float(seconds)), "status": int(status)}


def hot_report(run: dict, build: Path = None) -> dict:
    """reports/hot.json of a run: each logic cell's records of build/checks/hot/, the fields the
    figures read; a cell without its records is named in "absent"."""
    from .charact import report
    recs, absent = [], []
    for name in report.logic_cells():
        got = _load(Path(build or paths.BUILD) / HOT_RECORDS / f"{name}.json")
        if got is None:
            absent.append(name)
            continue
        need(isinstance(got, list) and all(isinstance(r, dict) for r in got), f"hot records of {name}: not a list of records")
        recs += [{k: r.get(k) for k in HOT_FIELDS} for r in got]
    return {"run": run, "conditions": [list(c) for c in hot_conditions()], "absent": absent, "records": recs}


def write_hot(rep: dict, path: Path = None) -> Path:
    """The report, one record a line (a short diff from run to run)."""
    head = [f" {json.dumps(k)}: {json.dumps(v)}," for k, v in rep.items() if k != "records"]
    body = ",\n".join("  " + json.dumps(r) for r in rep["records"])
    return paths.write_text(path or HOT_REPORT, "\n".join(["{", *head, ' "records": [', body, " ]", "}"]) + "\n")


def hot_records(rep) -> tuple:
    """(records, absent, run) of a hot report: every hot condition of every logic cell, what is
    absent of it, and the run; CannotJudge on a report that is not one."""
    from .charact import report
    need(isinstance(rep, dict), "reports/hot.json is not a report")
    run, recs = field(rep, "run", "reports/hot.json"), field(rep, "records", "reports/hot.json")
    need(isinstance(run, dict) and isinstance(recs, list) and all(isinstance(r, dict) for r in recs),
         "reports/hot.json: run or records garbled")
    have = {(r.get("cell"), r.get("corner"), r.get("temp_C")) for r in recs}
    absent = [f"{n} {c} {t:g} C" for n in report.logic_cells() for c, t in hot_conditions() if (n, c, t) not in have]
    return recs, absent, run


def run_name(run: dict) -> str:
    """`make hot` on <commit>, cores <cores>, <date> (and its exit status when it failed)."""
    where = "reports/hot.json run"
    status = field(run, "status", where)
    return (f"`{field(run, 'command', where)}` on {field(run, 'commit', where)}, cores {field(run, 'cores', where)}, "
            f"{field(run, 'date', where)}" + (f", exit {status}" if status != 0 else ""))


def _hot(gate, pick, describe):
    """A figure of make hot's last recorded run (reports/hot.json): gate(records) -> failures."""
    def measure(build: Path) -> Result:
        rep = _load(HOT_REPORT)
        if rep is None:
            return not_measured(f"{NOT_RUN}: no reports/hot.json (run make hot)")
        recs, absent, run = hot_records(rep)
        recs = pick(recs)
        name = run_name(run)
        if not recs:
            return not_measured(f"{NOT_RUN}: reports/hot.json of {name} holds no record")
        return verdict(f"{describe(recs)}; {name}", gate(recs), absent, f"run make hot ({name} left them out)")
    return measure


def _figures() -> list:
    g = spec.get
    lo, hi = spec.floats("swing.band_vt")
    cores = g("ci.cores")
    t_lo, t_hi = min(spec.floats("conditions.ci_temps")), max(spec.floats("conditions.ci_temps"))
    from .charact import limits, rctarget
    rc_corner, rc_temp = rctarget.CONDITION
    hot = f"the fast corner and {max(spec.floats('conditions.hot_temps')):g} C (make hot's last recorded run)"
    return [
        Figure("ci-time-30", "ci.goal_min", f"`make test` on a clean clone, on {cores} cores, in at most "
               f"{g('ci.goal_min')} min", _ci("ci.goal_min")),
        Figure("ci-time-60", "ci.limit_min", f"`.ci/run` ends within {g('ci.limit_min')} min on {cores} cores",
               _ci("ci.limit_min")),
        Figure("kit-signoff", "drc.max_items",
               f"kit DRC at most {g('drc.max_items')} items and LVS match: every cell, the tap sandwich, the "
               "abutment arrays", _signoff),
        Figure("layout-cuts", "layout.cuts_current_path",
               f"every cell: at least {g('layout.cuts_current_path')} cuts on each via of a current path, "
               f"1 + {g('layout.pin_cuts_per_nx')}*Nx cuts on each signal pin", _cuts),
        Figure("swing-band", "swing.band_vt",
               f"every CML/ECL swing within {lo:g}-{hi:g} VT at every corner and temperature", _swing),
        Figure("vce-max", "vce.max", f"every npn13G2 below the model's vce_max ({g('vce.max')} V) in every bench",
               _vce),
        Figure("vdd-draw", "cmos.vdd_current_min",
               f"every converter with a CMOS output (cml2cmos_x1) draws at least {g('cmos.vdd_current_min'):g} uA from VDD in each DC state "
               "(never pushes current into the core supply)", _vdd_draw),
        Figure("tie-levels", "levels.match",
               f"each tie cell's DC levels, holding {g('tie.fanout'):g} inputs a rail, within {g('levels.match'):g} mV "
               "of its family buffer's at every CI corner and temperature, the same from the opposite start, its "
               "Verilog constant, swing band and Vce", _tie),
        Figure("cmos-input", "cmos_in.vil",
               f"every CMOS input (cmos2cml_x1): VIL at least {g('cmos_in.vil'):g} x VDD and VIH at most "
               f"{g('cmos_in.vih'):g} x VDD, each DC state's rails within {g('levels.match'):g} mV of cml_buf_x1's, "
               "at every CI corner and temperature", _cmos_in),
        Figure("bias-hand", "bias.hand_band",
               f"the bias cell's tail current within 1 +- {g('bias.hand_band'):g} of its hand value "
               f"ln(A2/A1)*VT/R at {', '.join(spec.words('conditions.ci_corners'))}, {t_lo:g} to {t_hi:g} C",
               _bias_hand),
        Figure("ring-margin", "ring.margin",
               f"extracted {g('ring.stages')}-stage cml_buf_x1 ring at typ 27 C within +-{g('ring.margin') * 100:g} % "
               f"of 1/(2*{g('ring.stages')}*td)", _ring),
        Figure("rc-delay", "rc.delay_growth",
               f"with wiring R and C extracted, every arc at {rc_corner} {rc_temp:g} C at most "
               f"{1 + g('rc.delay_growth'):g} x its C-only delay, area +{g('rc.area_growth') * 100:g} % at most "
               "per cell",
               _rc_delay),
        Figure("structures", "trace.max_open",
               "every structure in tests/cases/: routes proved by z3, each net one component in the networkx trace, "
               f"kit DRC at most {g('drc.max_items')} items, kit LVS match", _structures),
        Figure("hot-function", "conditions.hot_corners", f"every logic cell equals its Verilog model at {hot}",
               _hot(limits.function, list, lambda recs: f"{len(recs)} records")),
        Figure("hot-swing", "swing.band_vt", f"every CML/ECL swing within {lo:g}-{hi:g} VT at {hot}",
               _hot(limits.swing, cml_records, swing_text)),
        Figure("hot-vce", "vce.max", f"every npn13G2 below the model's vce_max ({g('vce.max')} V) at {hot}",
               _hot(limits.vce, list, vce_text)),
    ]


FIGURES = _figures() + mission_figures() + fault_figures()


def measure(fig: Figure, build: Path) -> Result:
    """One figure's result; its records unreadable, or its reading crashing, is a row that says
    so (never a pass, and never a crash that hides the other figures)."""
    try:
        return fig.measure(build)
    except CannotJudge as e:
        return cannot_judge(str(e))
    except Exception as e:                     # noqa: BLE001 - any failure to read is a row, not a pass
        return cannot_judge(f"reading the records failed: {type(e).__name__}: {e}")


def evaluate(build: Path = None) -> list:
    """[(figure, result)] for every stated figure."""
    build = Path(build or paths.BUILD)
    return [(f, measure(f, build)) for f in FIGURES]


def rows(build: Path = None) -> list:
    """The figures not met (missed, not measured, or not judged)."""
    return [(f, r) for f, r in evaluate(build) if r.met is not True]


def text(build: Path = None) -> str:
    ev = evaluate(build)
    missing = [(f, r) for f, r in ev if r.met is not True]
    L = ["# Figures not yet met", "",
         "Every figure docs/spec.md states, every item of the mission (docs/spec.md 11: built, or why not) and "
         "every fault of docs/faults.md (rejected by its check), against what the checks last left in build/ "
         "(make hot's figures: its last recorded run, reports/hot.json). Regenerate: `idring unmet` "
         "(`.ci/run` does at its end and prints it). `make release` refuses while a row stands.", ""]
    if missing:
        L += ["| figure | stated in | target | measured | why |", "|---|---|---|---|---|"]
        for f, r in missing:
            L.append(f"| {f.key} ({r.state}) | {f.source} | {f.target} | {r.measured} | {r.why or '-'} |")
    else:
        L.append("Every stated figure is met, every item built and every fault rejected.")
    L += ["", f"{len(missing)} of {len(ev)} figures, items and faults not met. Met:", ""]
    L += [f"- {f.key}: {r.measured}" for f, r in ev if r.met is True] or ["- none"]
    return "\n".join(L) + "\n"


def write(path: Path = REPORT, build: Path = None) -> Path:
    return paths.write_text(path, text(build))


# --- release ---------------------------------------------------------------------------------------------
def tree_dirty(root: Path) -> list:
    """`git status --porcelain` lines of `root`; CannotJudge when git cannot tell."""
    import subprocess
    p = subprocess.run(["git", "-C", str(root), "status", "--porcelain"], capture_output=True, text=True)
    need(p.returncode == 0, f"git status in {root} exited {p.returncode}: {p.stderr.strip()}")
    return [ln for ln in p.stdout.splitlines() if ln.strip()]


def release_refusal(build: Path = None, root: Path = None) -> str:
    """Why a release of `root` may not be cut ("" when it may): a row of the list, a work tree
    with changes, or either of them not known."""
    try:
        missing = rows(build)
    except Exception as e:                     # noqa: BLE001 - no list, no release
        return f"the list of figures not yet met cannot be computed ({type(e).__name__}: {e})"
    if missing:
        lines = [f"  {f.key} ({f.source}, {r.state}): {r.measured}" + (f"; {r.why}" if r.why else "")
                 for f, r in missing]
        return f"{len(missing)} stated figure(s) not met (reports/unmet.md):\n" + "\n".join(lines)
    try:
        dirty = tree_dirty(root or paths.ROOT)
    except CannotJudge as e:
        return f"whether the work tree is clean is not known: {e}"
    if dirty:
        return f"the work tree has uncommitted changes ({len(dirty)}: {', '.join(dirty[:3])})"
    return ""


def main(argv=None) -> int:
    """`python -m idring.unmet hot COMMAND STATUS SECONDS`: `make hot`'s last step, reports/hot.json
    of the run (written whatever its tests' status, so a failing run is on the list too)."""
    import sys
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 4 or args[0] != "hot":
        print("usage: python -m idring.unmet hot COMMAND STATUS SECONDS", file=sys.stderr)
        return 2
    _, command, status, seconds = args
    p = write_hot(hot_report(hot_run(command, int(status), float(seconds))))
    print(f"report: {p}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
