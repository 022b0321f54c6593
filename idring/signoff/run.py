"""Sign-off of the whole library: build, then kit DRC and LVS on every cell, DRC on the
tap sandwiches and the abutment array, template and kit-XOR checks, and the damaged
copies each check must reject. Kit runs go in parallel (each is a separate process)."""
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells, kit, paths
from ..cells import build as cbuild
from . import arrays, drc, faults, kitxor, lvs, template

OUT = paths.BUILD / "signoff"
FAULT_CELL = "cml_buf_x1"


def _check(check, target, ok, detail, seconds=0.0, **extra):
    return {"check": check, "target": target, "ok": bool(ok), "detail": detail,
            "seconds": round(seconds, 1), **extra}


def _drc_job(gds, top, tag, expect_rule=None):
    def job():
        r = drc.run_drc(gds, top, OUT / "drc" / tag)
        if expect_rule:     # a fault copy: the rule must fire
            ok = r.by_rule.get(expect_rule, 0) > 0
            return _check("drc-fault", tag, ok, f"{expect_rule} reported {r.by_rule.get(expect_rule, 0)}x",
                          r.seconds, items=r.items)
        return _check("drc", tag, r.clean, ", ".join(f"{k}:{v}" for k, v in r.by_rule.items()) or "clean",
                      r.seconds, items=r.items)
    return job


def _lvs_job(gds, cdl, top, tag, expect_fail=False):
    def job():
        r = lvs.run_lvs(gds, cdl, top, OUT / "lvs" / tag)
        detail = f"{r.status}, devices {r.layout_devices}/{r.schematic_devices}"
        ok = (not r.match) if expect_fail else r.match
        return _check("lvs-fault" if expect_fail else "lvs", tag, ok, detail, r.seconds, status=r.status)
    return job


def signoff(names=None, jobs=0, progress=False) -> dict:
    names = names or cells.names()
    for n in names:
        cells.get(n)
    t0 = time.time()
    gds = {n: cbuild.build(n) for n in names}
    results = []
    for n in names:
        probs = template.check(n)
        results.append(_check("template", n, not probs, "; ".join(probs) or "conforms"))
        eq = kitxor.equal_to_kit(gds[n], n)
        results.append(_check("kit-xor", n, not eq, f"equal to {eq}" if eq else "differs from every kit cell"))

    work = []
    for n in names:
        spec = cells.get(n)
        work.append(_drc_job(gds[n], n, n))
        if spec.has_devices:
            work.append(_lvs_job(gds[n], spec.schematic, n, n))
        if spec.tap == "tapless":
            lay = arrays.sandwich(n)
            top = lay.top_cell().name
            work.append(_drc_job(arrays.write(lay, OUT / f"{top}.gds"), top, top))
    if len(names) > 1 or names == cells.names():
        for lay in arrays.abutment_arrays(names):
            top = lay.top_cell().name
            work.append(_drc_job(arrays.write(lay, OUT / f"{top}.gds"), top, top.replace("idring_abut", "abutment_array")))
    if FAULT_CELL in names:
        work.append(_drc_job(faults.m1_spacing(FAULT_CELL), FAULT_CELL, f"{FAULT_CELL}_m1_spacing", "M1.b"))
        work.append(_lvs_job(gds[FAULT_CELL], faults.swapped_inputs(FAULT_CELL), FAULT_CELL,
                             f"{FAULT_CELL}_swapped_A_P_A_N", expect_fail=True))

    jobs = jobs or kit.cores()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(j) for j in work]
        for i, f in enumerate(futs, 1):
            r = f.result()
            results.append(r)
            if progress:
                print(f"[{i}/{len(futs)}] {r['check']:9s} {r['target']:32s} {'ok ' if r['ok'] else 'FAIL'} "
                      f"{r['detail']} ({r['seconds']} s)", flush=True)
    res = {"cells": {n: cbuild.info(n) for n in names}, "checks": results,
           "wall_seconds": round(time.time() - t0, 1), "jobs": jobs}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def write_report(res: dict, path: Path = paths.REPORTS / "signoff.md") -> Path:
    by = {}
    for r in res["checks"]:
        by.setdefault(r["target"], {})[r["check"]] = r
    lines = ["# Sign-off", "",
             "Regenerate: `idring signoff --report` (kit run_drc.py full deck `--no_density`, kit run_lvs.py).",
             f"Wall time {res['wall_seconds']} s with {res['jobs']} parallel kit runs.", "",
             "| cell | size (um) | DRC items | LVS | template | kit XOR | DRC+LVS time (s) |",
             "|---|---|---|---|---|---|---|"]
    for n, info in res["cells"].items():
        c = by.get(n, {})
        d, l = c.get("drc"), c.get("lvs")
        lvs_txt = (l["status"] + ("" if l["ok"] else " FAIL")) if l else "no devices (template check)"
        t = (d["seconds"] if d else 0) + (l["seconds"] if l else 0)
        lines.append(f"| {n} | {info['width_um']} x {info['height_um']} | {d['items'] if d else '-'} | {lvs_txt} | "
                     f"{'ok' if c['template']['ok'] else 'FAIL'} | {'ok' if c['kit-xor']['ok'] else 'FAIL'} | {t:.1f} |")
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
