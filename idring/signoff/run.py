"""Sign-off of the whole library: build, then the kit's DRC and LVS on every cell, DRC on the
tap sandwiches and the abutment arrays, template, kit-XOR and cut-count (docs/spec.md section 5)
checks, and the damaged copies each check must reject.

DRC runs twice over: once on the library sheet (sheet.py: every cell, every tapless cell
between taps and the M1.b fault copy, 100 um apart, one flat run, items attributed to the
cell they lie on), and once per abutment array (deep, the kit's default). LVS runs per cell.
Every kit run is a separate process holding one core slot (runs.slot), the longest first."""
import json
import time
from pathlib import Path

from .. import cells, paths, runs
from ..cells import build as cbuild
from ..verdict import CannotJudge
from . import arrays, cutcount, drc, faults, kitxor, lvs, sheet, template

OUT = paths.BUILD / "signoff"
FAULT_CELL = "cml_buf_x1"
# a cell with several VB-biased transistors (two follower current sources and the tail): the
# VB fault must be found on the one tail whose via is gone, not only on a single-tail cell
MULTI_TAIL_CELL = "cml_and2_x1"
# kit-run order (runs.slot cost): an abutment array is the longest run (2-3 min each, about
# 0.4 s per instance), the sheet next (about 20 s), LVS runs a few seconds
ARRAY_COST_PER_INSTANCE = 2000.0
SHEET_COST = 100000.0


def _check(check, target, ok, detail, seconds=0.0, **extra):
    return {"check": check, "target": target, "ok": bool(ok), "detail": detail,
            "seconds": round(seconds, 1), **extra}


def _rules(by_rule: dict) -> str:
    return ", ".join(f"{k}:{v}" for k, v in sorted(by_rule.items())) or "clean"


def drc_check(tag: str, r: drc.DrcResult, mode: str) -> dict:
    """The sign-off's verdict on one kit DRC run (an abutment array, a structure): clean or not."""
    return _check("drc", tag, r.clean, _rules(r.by_rule), r.seconds, items=r.items, mode=mode)


def sheet_checks(found: dict, expect: dict, seconds: float) -> list:
    """The sign-off's verdicts from a sheet's attribution (sheet.attribute): one per member and
    one for what lies between members. A member named in `expect` is a damaged copy: it passes
    when its rule is reported on it; every other member (and the space between) passes only
    with no item at all."""
    out = []
    for name, by_rule in found.items():
        n = sum(by_rule.values())
        if name in expect:
            rule = expect[name]
            out.append(_check("drc-fault", name, by_rule.get(rule, 0) > 0,
                              f"{rule} reported {by_rule.get(rule, 0)}x; {_rules(by_rule)}", seconds,
                              items=n, mode="flat"))
        else:
            out.append(_check("drc", name, n <= drc.MAX_ITEMS, _rules(by_rule), seconds, items=n, mode="flat"))
    return out


def guarded(check: str, target: str, judge) -> list:
    """judge() (a list of results), or one failing result saying why it could not judge: a
    check that cannot run is recorded as failed, and the other checks still run and are written."""
    try:
        return judge()
    except CannotJudge as e:
        return [_check(check, target, False, f"cannot judge: {e}", cannot_judge=True)]


def _drc_job(gds, top, tag, cost):
    def job():
        return guarded("drc", tag, lambda: [drc_check(tag, drc.run_drc(gds, top, OUT / "drc" / tag, cost=cost),
                                                      "deep")])
    return job


def _sheet_job(members: list, expect: dict):
    """One flat DRC run of the sheet; a result per member (expect: member -> the rule a fault
    copy must fire) and one for anything lying between the members."""
    def judge():
        sh = sheet.build(members)
        gds = sheet.write(sh, OUT / f"{sheet.TOP}.gds")
        r = drc.run_drc(gds, sheet.TOP, OUT / "drc" / sheet.TOP, mode="flat", cost=SHEET_COST)
        return sheet_checks(sheet.attribute(r.lyrdbs, sh), expect, r.seconds)
    return lambda: guarded("drc", sheet.TOP, judge)


def _lvs_job(gds, cdl, top, tag, expect_fail=False):
    check = "lvs-fault" if expect_fail else "lvs"

    def judge():
        r = lvs.run_lvs(gds, cdl, top, OUT / "lvs" / tag)
        detail = f"{r.status}, devices {r.layout_devices}/{r.schematic_devices}"
        if r.problems:
            detail += "; " + "; ".join(r.problems)
        ok = (not r.match) if expect_fail else r.match
        return [_check(check, tag, ok, detail, r.seconds, status=r.status, problems=r.problems)]
    return lambda: guarded(check, tag, judge)


def template_check(name: str) -> dict:
    probs = template.check(name)
    return _check("template", name, not probs, "; ".join(probs) or "conforms")


def kitxor_check(name: str) -> dict:
    eq = kitxor.equal_to_kit(cbuild.gds_path(name), name)
    return _check("kit-xor", name, not eq, f"equal to {eq}" if eq else "differs from every kit cell")


def cuts_check(name: str, ly=None) -> dict:
    """docs/spec.md section 5 (cuts on current-path vias and on pins) on a built cell."""
    probs = cutcount.check(name, ly)
    more = f" (and {len(probs) - 3} more)" if len(probs) > 3 else ""
    return _check("cuts", name, not probs, f"{len(probs)} vias short: " + "; ".join(probs[:3]) + more
                  if probs else "every current-path and pin via has its cuts")


def kit_runs(names: list) -> list:
    """The kit runs of a sign-off of `names` (each a function returning its results)."""
    gds = {n: cbuild.gds_path(n) for n in names}
    work = []
    if len(names) > 1 or names == cells.names():
        for lay in arrays.abutment_arrays(names):
            top = lay.top_cell().name
            n_inst = sum(1 for _ in lay.top_cell().each_inst())
            work.append(_drc_job(arrays.write(lay, OUT / f"{top}.gds"), top,
                                 top.replace("idring_abut", "abutment_array"), ARRAY_COST_PER_INSTANCE * n_inst))
    members, expect = [], {}
    for n in names:
        members.append((n, cbuild.read(n), n))
        if cells.get(n).tap == "tapless":
            lay = arrays.sandwich(n)
            members.append((lay.top_cell().name, lay, lay.top_cell().name))
    if FAULT_CELL in names:
        bad = f"{FAULT_CELL}_m1_spacing"
        members.append((bad, _read(faults.m1_spacing(FAULT_CELL)), FAULT_CELL))
        expect[bad] = "M1.b"
    work.append(_sheet_job(members, expect))
    for n in names:
        spec = cells.get(n)
        if spec.has_devices:
            work.append(_lvs_job(gds[n], spec.schematic, n, n))
    if FAULT_CELL in names:
        sch = cells.get(FAULT_CELL).schematic
        work.append(_lvs_job(gds[FAULT_CELL], faults.swapped_inputs(FAULT_CELL), FAULT_CELL,
                             f"{FAULT_CELL}_swapped_A_P_A_N", expect_fail=True))
        work.append(_lvs_job(faults.vb_via_removed(FAULT_CELL), sch, FAULT_CELL,
                             f"{FAULT_CELL}_vb_via_removed_QT", expect_fail=True))
        gds_cut, _ = faults.head_cuts_removed(FAULT_CELL)
        work.append(_lvs_job(gds_cut, sch, FAULT_CELL, f"{FAULT_CELL}_head_cuts_removed_RE", expect_fail=True))
    if MULTI_TAIL_CELL in names:
        work.append(_lvs_job(faults.vb_via_removed(MULTI_TAIL_CELL), cells.get(MULTI_TAIL_CELL).schematic,
                             MULTI_TAIL_CELL, f"{MULTI_TAIL_CELL}_vb_via_removed_QT", expect_fail=True))
    return work


def _read(gds: Path):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def signoff(names=None, jobs=0, progress=False) -> dict:
    """Every check on `names` (default: the library). `jobs`: kit runs in flight at once (they
    still wait for a core slot; default: all of them)."""
    names = names or cells.names()
    for n in names:
        cells.get(n)
    t0 = time.time()
    for n in names:
        cbuild.build(n)
    results = []
    for n in names:
        results += guarded("template", n, lambda: [template_check(n)])
        results += guarded("kit-xor", n, lambda: [kitxor_check(n)])
        results += guarded("cuts", n, lambda: [cuts_check(n)])
    work = kit_runs(names)
    with runs.Pool(max_workers=jobs or len(work)) as ex:
        futs = [ex.submit(j) for j in work]
        for i, f in enumerate(futs, 1):
            for r in f.result():
                results.append(r)
                if progress:
                    print(f"[{i}/{len(futs)}] {r['check']:9s} {r['target']:34s} {'ok ' if r['ok'] else 'FAIL'} "
                          f"{r['detail']} ({r['seconds']} s)", flush=True)
    res = {"cells": {n: cbuild.info(n) for n in names}, "checks": results,
           "wall_seconds": round(time.time() - t0, 1), "kit_runs": len(work)}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def _ok(r) -> str:
    return "not checked" if r is None else "ok" if r["ok"] else "FAIL"


def _cuts_cell(r) -> str:
    if r is None:
        return "not checked"
    return "ok" if r["ok"] else f"FAIL: {r['detail'].split(':')[0]}"


def write_report(res: dict, path: Path = paths.REPORTS / "signoff.md") -> Path:
    by = {}
    for r in res["checks"]:
        by.setdefault(r["target"], {})[r["check"]] = r
    sheet_s = next((r["seconds"] for r in res["checks"] if r["check"] == "drc" and r.get("mode") == "flat"), 0)
    lines = ["# Sign-off", "",
             "Regenerate: `idring signoff --report` (kit run_drc.py full deck `--no_density`, kit run_lvs.py).",
             f"Wall time {res['wall_seconds']} s for {res['kit_runs']} kit runs, one per core at a time.",
             f"DRC of every cell: one flat run of the library sheet (every cell, 100 um apart; {sheet_s} s); "
             "the abutment arrays: one deep run each.", "",
             "| cell | size (um) | DRC items | LVS | template | kit XOR | cuts (docs/spec.md 5) | LVS time (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for n, info in res["cells"].items():
        c = by.get(n, {})
        d, l = c.get("drc"), c.get("lvs")
        lvs_txt = "no devices (template check)"
        if l:
            lvs_txt = l.get("status", "cannot judge") + ("" if l["ok"] else " FAIL")
        items = d.get("items", "cannot judge") if d else "-"
        lines.append(f"| {n} | {info['width_um']} x {info['height_um']} | {items} | "
                     f"{lvs_txt} | {_ok(c.get('template'))} | {_ok(c.get('kit-xor'))} | "
                     f"{_cuts_cell(c.get('cuts'))} | {l['seconds'] if l else '-'} |")
    lines += ["", "| arrangement / fault copy | check | result | expected | time (s) |", "|---|---|---|---|---|"]
    for r in res["checks"]:
        if r["target"] in res["cells"]:
            continue
        exp = "clean" if r["check"] == "drc" else "rejected"
        lines.append(f"| {r['target']} | {r['check']} | {r['detail']} | {exp}: {'yes' if r['ok'] else 'NO'} | {r['seconds']} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
