"""Sign-off of the whole library: build, then the kit's DRC and LVS on every cell, DRC on the
tap sandwiches and the abutment arrays, template, kit-XOR and cut-count (docs/spec.md section 5)
checks. The damaged copies each check must reject are made and run by the tests, on copies
(docs/faults.md lists them); the sign-off judges the library only.

DRC runs twice over: once on the library sheet (sheet.py: every cell and every tapless cell
between taps, 100 um apart, one flat run, items attributed to the cell they lie on), and once
per abutment array (deep, the kit's default). LVS runs per cell. Every kit run is a separate
process holding one core slot (runs.slot), the longest first."""
import json
import time
from pathlib import Path

from .. import cells, paths, runs
from ..cells import build as cbuild
from ..verdict import CannotJudge
from . import arrays, cutcount, drc, kitxor, lvs, sheet, template

OUT = paths.BUILD / "signoff"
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


def sheet_checks(found: dict, seconds: float) -> list:
    """The sign-off's verdicts from a sheet's attribution (sheet.attribute): one per member and
    one for what lies between members, each passing with no more than drc.max_items items
    (docs/spec.md section 6) and naming the rules of any it holds."""
    return [_check("drc", name, sum(by_rule.values()) <= drc.MAX_ITEMS, _rules(by_rule), seconds,
                   items=sum(by_rule.values()), mode="flat") for name, by_rule in found.items()]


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


def _sheet_job(members: list):
    """One flat DRC run of the sheet; a result per member and one for anything lying between
    the members."""
    def judge():
        sh = sheet.build(members)
        gds = sheet.write(sh, OUT / f"{sheet.TOP}.gds")
        r = drc.run_drc(gds, sheet.TOP, OUT / "drc" / sheet.TOP, mode="flat", cost=SHEET_COST)
        return sheet_checks(sheet.attribute(r.lyrdbs, sh), r.seconds)
    return lambda: guarded("drc", sheet.TOP, judge)


def lvs_check(tag: str, r: lvs.LvsResult) -> dict:
    """The sign-off's verdict on one kit LVS run: its status, device counts and failed terms."""
    detail = f"{r.status}, devices {r.layout_devices}/{r.schematic_devices}"
    if r.problems:
        detail += "; " + "; ".join(r.problems)
    return _check("lvs", tag, r.match, detail, r.seconds, status=r.status, problems=r.problems)


def _lvs_job(gds, cdl, top, tag):
    return lambda: guarded("lvs", tag, lambda: [lvs_check(tag, lvs.run_lvs(gds, cdl, top, OUT / "lvs" / tag))])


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
    members = []
    for n in names:
        members.append((n, cbuild.read(n), n))
        if cells.get(n).tap == "tapless":
            lay = arrays.sandwich(n)
            members.append((lay.top_cell().name, lay, lay.top_cell().name))
    work.append(_sheet_job(members))
    for n in names:
        spec = cells.get(n)
        if spec.has_devices:
            work.append(_lvs_job(gds[n], spec.schematic, n, n))
    return work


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
             "The library only: the damaged copies each check must reject are made and run by the tests "
             "(docs/faults.md lists each, the file that plants it and the check that rejects it).",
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
    lines += ["", "| arrangement | check | result | clean | time (s) |", "|---|---|---|---|---|"]
    for r in res["checks"]:
        if r["target"] in res["cells"]:
            continue
        lines.append(f"| {r['target']} | {r['check']} | {r['detail']} | {'yes' if r['ok'] else 'NO'} | {r['seconds']} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
