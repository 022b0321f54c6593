"""The `idring` command."""
import argparse
import json
import sys

from . import kit


def _cells_build(a):
    from . import cells
    from .cells import build
    names = cells.names() if a.all else a.names
    if not names:
        sys.exit("idring cells build: name cells or give --all")
    for n in names:
        cells.get(n)                       # fail on an unknown name before building anything
    for i, n in enumerate(names, 1):
        p = build.build(n)
        print(f"[{i}/{len(names)}] {n} -> {p}", flush=True)


def _cells_list(a):
    from . import cells
    for n in cells.names():
        print(n)


def _cells_info(a):
    from .cells import build
    d = build.info(a.cell)
    if a.json:
        print(json.dumps({k: d[k] for k in ("gds", "schematic", "width_um", "height_um", "pins")}, indent=1))
    else:
        print(f"{d['cell']}: {d['width_um']} x {d['height_um']} um, pins {', '.join(d['pins'])}")


def _signoff(a):
    from .signoff import run
    names = a.cells or None
    res = run.signoff(names, jobs=a.jobs, progress=True)
    if a.report:
        p = run.write_report(res)
        print(f"report: {p}")
    bad = [r for r in res["checks"] if not r["ok"]]
    for r in bad:
        print(f"FAIL {r['check']} {r['target']}: {r['detail']}")
    sys.exit(1 if bad else 0)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="idring", description="SiGe CML/ECL cells and test die on IHP SG13G2")
    sub = ap.add_subparsers(dest="cmd", required=True)

    c = sub.add_parser("cells", help="build and inspect cells").add_subparsers(dest="sub", required=True)
    b = c.add_parser("build", help="generate GDS into build/cells/")
    b.add_argument("names", nargs="*")
    b.add_argument("--all", action="store_true")
    b.set_defaults(fn=_cells_build)
    c.add_parser("list", help="every cell name").set_defaults(fn=_cells_list)
    i = c.add_parser("info", help="size, pins and files of a built cell")
    i.add_argument("cell")
    i.add_argument("--json", action="store_true")
    i.set_defaults(fn=_cells_info)

    s = sub.add_parser("signoff", help="kit DRC and LVS on every cell, arrays and faults")
    s.add_argument("cells", nargs="*")
    s.add_argument("--jobs", type=int, default=0, help="parallel kit runs (default: CPU count)")
    s.add_argument("--report", action="store_true", help="write reports/signoff.md")
    s.set_defaults(fn=_signoff)

    a = ap.parse_args(argv)
    try:
        a.fn(a)
    except (kit.KitMissing, KeyError, FileNotFoundError) as e:
        sys.exit(f"idring: {e}")


if __name__ == "__main__":
    main()
