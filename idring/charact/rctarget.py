"""The wiring-resistance target (docs/spec.md section 4.6) and its report (reports/rc.md): with
the wiring's R and C extracted, every arc of every cell at typ 27 C no slower than the C-only
figure the library published before (rc.delay_growth), and no cell larger than its C-only
layout by more than rc.area_growth (limits.rc_delay_met, limits.rc_area_met).

Two baselines are frozen in rc_baseline.json (committed, never regenerated: they are history):
- "conly": what commit 41e3f6b published from CC netlists (capacitance only) with a PTAT bench
  source: per arc the FO1 delay (its reports/sim.md, typ 27 C) and the NLDM cell_rise and
  cell_fall at the library table's point, 15 ps input transition and 10 fF per rail (40 fF on
  the converter's CMOS output) (its views/lib/idring_typ_3p30V_27C.lib); the area (its Liberty).
- "rc_before": that commit's layouts, extracted with R and C and measured with this code's
  benches (sources at the library's levels), before any layout change: what the wiring's
  resistance cost before the layout paid for it.
`freeze_conly(rev)` and `freeze_rc_before(records)` wrote them (`idring rc freeze ...`).

"Now" is the table's typ 27 C records in build/table (`idring table`, or make test), turned into
the same arc keys through the Liberty writer, so all three columns are read by one parser.
"""
import json
import re
import subprocess
from pathlib import Path

from .. import paths, runs, spec
from ..cells import get
from ..verdict import need
from . import limits

BASELINE = Path(__file__).with_name("rc_baseline.json")
REPORT = paths.REPORTS / "rc.md"
CONDITION = ("typ", 27.0)
AREA_GROWTH = spec.get("rc.area_growth")       # docs/spec.md 4.6
DELAY_GROWTH = spec.get("rc.delay_growth")
CONLY_REV = "41e3f6b"


# --- arcs -----------------------------------------------------------------------------------
def _blocks(text: str, head: str):
    """(name, body) of every `head (name) { ... }` group in Liberty text."""
    for m in re.finditer(r"\b" + head + r"\s*\(\s*\"?(\w*)\"?\s*\)\s*\{", text):
        depth, k = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            k += 1
        yield m.group(1), text[m.end():k - 1]


def _point(body: str, what: str):
    m = re.search(what + r"\s*\(\s*\w+\s*\)\s*\{\s*values\s*\(([^)]*)\)", body)
    if not m:
        return None
    rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]+)"', m.group(1))]
    return rows[1][1]                       # 15 ps, the middle load: the library table's point


def nldm_arcs(lib_text: str) -> dict:
    """{cell: {"area_um2": a, "nldm": {"A>Z positive": {"rise": ps, "fall": ps}}}} from Liberty
    text: the true output (Z_P, Q_P, or the converter's Z) from each true input (X_P); the
    complementary pins carry the same tables."""
    out = {}
    for cell, body in _blocks(lib_text, "cell"):
        area = float(re.search(r"\barea\s*:\s*([0-9.eE+-]+)", body).group(1))
        arcs = {}
        pins = dict(_blocks(body, "pin"))
        opin = next((p for p in ("Z_P", "Q_P", "Z") if p in pins), None)
        if opin:
            to = opin.split("_")[0]
            for _, tb in _blocks(pins[opin], "timing"):
                rel = re.search(r'related_pin\s*:\s*"(\w+)"', tb).group(1)
                if not rel.endswith("_P"):
                    continue
                sense = re.search(r"timing_sense\s*:\s*(\w+)_unate", tb)
                kind = sense.group(1) if sense else "edge"
                arcs[f"{rel[:-2]}>{to} {kind}"] = {"rise": _point(tb, "cell_rise"), "fall": _point(tb, "cell_fall")}
        out[cell] = {"area_um2": area, "nldm": arcs}
    return out


def fo1_arcs(rec: dict) -> dict:
    """{"A>Z": ps} of a bench record's FO1 arcs."""
    arcs = rec.get("arcs_fo1", rec.get("arcs", []))
    return {f"{a['from']}>{a['to']}": a["delay_ps"] for a in arcs if a.get("delay_ps") is not None}


def measured(records: dict) -> dict:
    """{cell: {"area_um2", "nldm", "fo1"}} at CONDITION from the table's records
    ({cell: {corner: {temp: rec}}}), the NLDM arcs through the Liberty writer."""
    from ..views import liberty
    corner, temp = CONDITION
    compared = set(load_baseline().get("conly", {}).get("cells", {}))
    out = {}
    for name, d in records.items():
        rec = (d or {}).get(corner, {}).get(temp)
        # a cell laid out after the C-only baseline's commit has no figure to be held to
        if rec is None or name not in compared:
            continue
        cell = nldm_arcs("\n".join(liberty.cell_text(name, rec)))[name]
        cell["fo1"] = fo1_arcs(rec)
        out[name] = cell
    return out


# --- baselines --------------------------------------------------------------------------------
def _git_show(rev: str, path: str) -> str:
    return subprocess.run(["git", "show", f"{rev}:{path}"], cwd=paths.ROOT, capture_output=True, text=True,
                          check=True).stdout


def fo1_from_sim_md(text: str) -> dict:
    """{cell: {"A>Z": ps}} of a reports/sim.md at CONDITION."""
    corner, temp = CONDITION
    out = {}
    for ln in text.splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(c) >= 9 and c[1] == corner and c[2] == f"{temp:g}" and "->" in c[7]:
            out.setdefault(c[0], {})[c[7].replace("->", ">")] = float(c[8])
    return out


def freeze_conly(rev: str = CONLY_REV) -> dict:
    lib = nldm_arcs(_git_show(rev, "views/lib/idring_typ_3p30V_27C.lib"))
    fo1 = fo1_from_sim_md(_git_show(rev, "reports/sim.md"))
    for cell, v in lib.items():
        v["fo1"] = fo1.get(cell, {})
    return {"source": f"commit {rev}: views/lib/idring_typ_3p30V_27C.lib (NLDM at 15 ps / 10 fF, "
                      f"40 fF for CMOS outputs), reports/sim.md (FO1), typ 27 C; CC netlists, PTAT source",
            "cells": lib}


def load_baseline() -> dict:
    return json.loads(BASELINE.read_text()) if BASELINE.exists() else {}


def save_baseline(key: str, value: dict) -> Path:
    b = load_baseline()
    b[key] = value
    BASELINE.write_text(json.dumps(b, indent=1, sort_keys=True) + "\n")
    return BASELINE


# --- the comparison ---------------------------------------------------------------------------
def rows(now: dict, base: dict | None = None) -> list:
    """One row per cell and arc: the C-only, RC-before and now figures, and whether now meets
    the target (no slower than C-only)."""
    base = base or load_baseline()
    conly = base["conly"]["cells"]
    before = base.get("rc_before", {}).get("cells", {})
    out = []
    for cell, c in conly.items():
        n, b = now.get(cell), before.get(cell, {})
        for kind in ("fo1", "nldm"):
            for arc, v in c.get(kind, {}).items():
                for edge in (("delay",) if kind == "fo1" else ("rise", "fall")):
                    def pick(d):
                        x = (d or {}).get(kind, {}).get(arc)
                        return x if kind == "fo1" else (x or {}).get(edge)
                    ref = v if kind == "fo1" else v.get(edge)
                    if ref is None:
                        continue
                    got = pick(n) if n else None
                    out.append({"cell": cell, "kind": kind, "arc": arc, "edge": edge, "conly_ps": ref,
                                "before_ps": pick(b), "now_ps": got,
                                "met": None if got is None else limits.rc_delay_met(got, ref)})
    need(out, "RC target: the C-only baseline holds no arc")
    return out


def built_areas(cells) -> dict:
    """{cell: um2} of the built layouts (prBoundary), a cell not built left out."""
    from ..cells import build as cbuild
    out = {}
    for cell in cells:
        if cbuild.gds_path(cell).exists():
            info = cbuild.info(cell)
            out[cell] = round(info["width_um"] * info["height_um"], 3)
    return out


def area_verdicts(conly_cells: dict, areas: dict) -> list:
    """One row per C-only cell: its area now against its C-only area (met None: not built)."""
    need(conly_cells, "RC target: the C-only baseline holds no cell")
    out = []
    for cell, c in conly_cells.items():
        now = areas.get(cell)
        met = None if now is None else limits.rc_area_met(now, c["area_um2"])
        out.append({"cell": cell, "conly_um2": c["area_um2"], "now_um2": now,
                    "growth": None if now is None else now / c["area_um2"] - 1, "met": met})
    return out


def area_rows(base: dict | None = None) -> list:
    base = base or load_baseline()
    cells = base["conly"]["cells"]
    return area_verdicts(cells, built_areas(cells))


def delay_misses(rows_: list) -> list:
    """Text of every arc slower than its C-only figure, and of every arc not measured."""
    bad = []
    for r in rows_:
        if r["met"] is None:
            bad.append(f"{r['cell']} {r['arc']} {r['edge']} ({r['kind']}) not measured")
        elif not r["met"]:
            bad.append(f"{r['cell']} {r['arc']} {r['edge']} ({r['kind']}) {r['now_ps']:.2f} ps > {r['conly_ps']:.2f}")
    return bad


def area_misses(area_rows_: list) -> list:
    """Text of every cell grown past the limit, and of every cell not built."""
    bad = []
    for a in area_rows_:
        if a["met"] is None:
            bad.append(f"{a['cell']} area not measured (not built)")
        elif not a["met"]:
            bad.append(f"{a['cell']} area {a['now_um2']:.0f} um2, {100 * a['growth']:+.1f} %")
    return bad


def misses(now: dict, base: dict | None = None) -> list:
    """Text of every arc slower than its C-only figure, every cell grown past the limit, every
    cell or arc not measured."""
    return delay_misses(rows(now, base)) + area_misses(area_rows(base))


def _f(v):
    return "-" if v is None else f"{v:.2f}"


def report_text(now: dict, base: dict | None = None) -> str:
    base = base or load_baseline()
    rs = rows(now, base)
    ar = {a["cell"]: a for a in area_rows(base)}
    met = [r for r in rs if r["met"]]
    L = ["# Wiring resistance: C-only, RC before and RC after the layout change", "",
         "Regenerate: `idring rc report` (from the table's typ 27 C records, `idring table`). Target (docs/spec.md "
         "4.6): every arc at typ 27 C, extracted with the wiring's R and C, at most "
         f"{1 + DELAY_GROWTH:g} x the C-only figure published before; area +{100 * AREA_GROWTH:.0f} % at most per cell.", "",
         f"- C-only: {base['conly']['source']}.",
         f"- RC before: {base.get('rc_before', {}).get('source', 'not frozen')}.",
         "- RC after: this tree's layouts, RC netlists (klayout-pex 2.5D RC, TICER-reduced), sources at the "
         "library's levels (charact/levels.py).", "",
         f"{len(met)} of {len(rs)} arc figures meet the target. FO1: the bench delay driving a copy of itself; "
         "NLDM: cell_rise/cell_fall at 15 ps and 10 fF per rail (40 fF CMOS).", "",
         f"Not compared: {', '.join(later_cells(base)) or 'none'} (laid out after {CONLY_REV}: no C-only figure).", "",
         "| cell | area C-only (um2) | area now | growth | arc | kind | C-only (ps) | RC before (ps) | RC after (ps) | after/C-only | met |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        a = ar[r["cell"]]
        ratio = "-" if r["now_ps"] is None else f"{r['now_ps'] / r['conly_ps']:.3f}"
        kind = "FO1" if r["kind"] == "fo1" else f"NLDM {r['edge']}"
        area = "- | -" if a["now_um2"] is None else f"{a['now_um2']:.0f} | {100 * a['growth']:+.1f} %"
        L.append(f"| {r['cell']} | {a['conly_um2']:.0f} | {area} | {r['arc']} | "
                 f"{kind} | {_f(r['conly_ps'])} | {_f(r['before_ps'])} | {_f(r['now_ps'])} | {ratio} | "
                 f"{'yes' if r['met'] else 'no' if r['met'] is False else 'not measured'} |")
    return "\n".join(L) + "\n"


def later_cells(base: dict | None = None) -> list:
    """The library's cells with logic or levels (not tap, fill, bias) that the C-only baseline
    does not hold: laid out after it, so the target has nothing to hold them to."""
    from .. import cells
    base = base or load_baseline()
    return [n for n in cells.names() if get(n).family != "support" and n not in base["conly"]["cells"]]


def write_report(now: dict, path: Path = REPORT) -> Path:
    return paths.write_text(path, report_text(now))


def freeze_rc_before(records: dict, rev: str) -> Path:
    """The RC-before baseline from the table's records of commit `rev`'s layouts."""
    return save_baseline("rc_before", {
        "source": f"commit {rev}'s layouts (before the layout change), RC netlists, sources at the library's "
                  f"levels, typ 27 C (`idring table --corner typ --temp 27` on that tree with this extraction)",
        "cells": measured(records)})


# --- the RC netlist's own check: with every wiring resistor shorted it is the C-only netlist --------
CHECKS = paths.BUILD / "sim" / "rc_check"


def shorted_check(name: str) -> dict:
    """The cell's FO1 bench at CONDITION read from the CC netlists and from the RC netlists with
    every wiring resistor shorted, the cell and its bias cell alike (the sources at the library's
    levels in both): {"cell", "cc", "shorted"}, kept in build/sim/rc_check/<cell>.json and judged
    by limits.shorted (rc.shorted_tolerance, docs/spec.md section 4.6)."""
    from . import sim
    corner, temp = CONDITION
    with runs.Pool(max_workers=2) as ex:
        cc, sh = ex.map(lambda m: sim.simulate(name, [corner], [temp], tag=m.lower(), netlists=m)[0],
                        ("CC", "shorted"))
    rec = {"cell": name, "cc": cc, "shorted": sh}
    paths.write_text(CHECKS / f"{name}.json", json.dumps(rec, indent=1))
    return rec
