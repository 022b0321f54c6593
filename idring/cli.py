"""The `idring` command."""
import argparse
import json
import re
import sys

from . import kit
from .verdict import CannotJudge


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


def _place(a):
    from .place import flow, placer, router
    try:
        b, res = flow.run(a.case, signoff=a.signoff, report_to_repo=a.report)
    except (placer.Infeasible, router.Unroutable) as e:
        sys.exit(f"idring place: {e}")
    print(f"report: {b.dir / 'report.md'}" + (f", reports/place_{b.case.name}.md" if a.report else ""))
    bad = [k for k, (ok, _) in res.items() if not ok]
    if bad:
        sys.exit(f"idring place: {b.case.name}: {', '.join(bad)} failed")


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


def _sim(a):
    from .charact import sim
    temps = sim.parse_list(a.temp)
    corners = [c for c in a.corner.split(",") if c]
    for n in a.cells:
        from . import cells
        cells.get(n)
    for n in a.cells:
        recs = sim.simulate(n, corners, temps)
        p = sim.save(n, recs)
        from .charact import tiebench
        print((tiebench.table_text if tiebench.is_tie(n) else sim.table_text)(recs))
        print(f"records: {p}")
        if not all(r["function_ok"] for r in recs):
            sys.exit(f"idring sim: {n} does not match its Verilog model")


def _bias(a):
    from .charact import bias, report, sim
    temps = sim.parse_list(a.temp)
    recs = bias.sweep([c for c in a.corner.split(",") if c], temps)
    print(bias.table_text(recs))
    print(f"records: {bias.save(recs)}")
    if a.report:
        from .charact import placement
        prow = placement.measure(["typ", "slow"], [-40.0, 125.0])
        print(f"report: {report.write_bias_md(recs, placement_rows=prow)}")


def _breakdown(a):
    from .charact import report
    corners, temps = (report.HOT_CORNERS, report.HOT_TEMPS) if a.hot else (report.CI_CORNERS, report.CI_TEMPS)
    recs = report.run_library(corners, temps)
    rows = report.breakdown(recs)
    print(report.breakdown_text(rows))
    if a.report:
        print(f"report: {report.write_breakdown_md(rows, corners=corners, temps=temps)}")
    if any(r["vce_V"] >= report.VCE_MAX for r in rows):
        sys.exit(f"idring check breakdown: a device reaches {report.VCE_MAX} V")


def _ring(a):
    from .charact import ring
    r = ring.compare(a.cell, a.corner, a.temp, a.stages)
    for k in ("cell", "stages", "corner", "temp_C", "oscillates", "freq_GHz", "amplitude_mV",
              "bench_delay_ps", "expected_GHz", "error", "margin"):
        print(f"{k:15s} {r.get(k)}")


def _report_sim(a):
    from .charact import bias, report, ring
    corners, temps = report.REPORT_CORNERS, report.REPORT_TEMPS
    recs = report.run_library(corners, temps)
    rr = ring.compare()
    print(f"report: {report.write_sim_md(recs, rr)}")
    brec = bias.sweep(report.HOT_CORNERS, [float(t) for t in range(-40, 151, 5)])
    bias.save(brec)
    from .charact import placement
    prow = placement.measure(["typ", "slow"], [-40.0, 125.0])
    print(f"report: {report.write_bias_md(brec, placement_rows=prow)}")


def _views(a):
    """LEF from the GDS; Verilog, Liberty, datasheets and reports/table.md from the table's
    records when they exist (`idring table` makes them)."""
    from . import cells
    from .charact import table
    from .views import datasheet, lef, sdc, verilog
    print(f"site -> {lef.write_site()}")
    print(f"sdc -> {sdc.write()}")
    data = {}
    for n in cells.names():
        if cells.get(n).inputs or cells.get(n).cmos_inputs or cells.get(n).function == "tie":
            try:
                data[n] = table.load(n)
            except FileNotFoundError:
                data[n] = None
    # The Liberty files, reports/table.md and the Verilog specify blocks are the whole library's:
    # written from the records of some cells only, they would drop every other cell (a build
    # folder that characterised two cells). Either every cell has records or none has (a tree
    # before its first `idring table`: LEF and Verilog without specify blocks).
    missing = [n for n, d in data.items() if d is None]
    if missing and len(missing) < len(data):
        sys.exit(f"idring views: no table records for {', '.join(missing)} in {table.TABLE}; "
                 f"run `idring table` for them (no Liberty, Verilog, datasheet or table written)")
    for n in cells.names():
        print(f"{n} -> {lef.write(n)}")
        if n in data:
            corner, temp = verilog.SPECIFY_CONDITION
            rec = data[n].get(corner, {}).get(temp) if data[n] else None
            print(f"{n} -> {verilog.write(n, rec)}" + ("" if rec else "  (no table yet: no specify block)"))
    done = {n: d for n, d in data.items() if d}
    if done:
        for p in table.write_libs(done):
            print(f"liberty -> {p}")
        print(f"table -> {datasheet.table_md(done)}")
        from .charact import rctarget
        now = rctarget.measured(done)
        if now:
            print(f"rc -> {rctarget.write_report(now)}")
        for n, d in done.items():
            print(f"{n} -> {datasheet.datasheet(n, d, images=not a.no_images)}")


def _table(a):
    from . import cells
    from .charact import ngspice, report, sim, table
    names = a.cells or table.table_cells()
    for n in names:
        cells.get(n)
    corners = [c for c in a.corner.split(",") if c] if a.corner else report.LIBRARY_CORNERS
    temps = sim.parse_list(a.temp) if a.temp else report.LIBRARY_TEMPS
    ngspice.check_corners(corners)
    table.run(corners, temps, names)
    a.no_images = False
    _views(a)


def _rc_report(a):
    """reports/rc.md from the table's typ 27 C records."""
    from .charact import rctarget, table
    recs = {}
    for n in table.table_cells():
        try:
            recs[n] = table.load(n)
        except FileNotFoundError:
            pass
    now = rctarget.measured(recs)
    if not now:
        sys.exit("idring rc report: no typ 27 C records; run `idring table` first")
    print(f"report: {rctarget.write_report(now)}")


def _rc_check(a):
    from . import cells
    from .charact import limits, rctarget
    for n in a.cells:
        cells.get(n)
    failed = []
    for n in a.cells:
        rec = rctarget.shorted_check(n)
        bad = limits.shorted(rec["cc"], rec["shorted"])
        print(f"{n}: RC shorted against CC at {' '.join(map(str, rctarget.CONDITION))} C: "
              f"{'; '.join(bad) if bad else 'within rc.shorted_tolerance'}")
        failed += [n] if bad else []
    print(f"records: {rctarget.CHECKS}")
    if failed:
        sys.exit(f"idring rc check: {', '.join(failed)}: the shorted RC netlist is not the C-only one")


def _rc_nets(a):
    from . import cells
    from .charact import wiring
    for n in a.cells:
        cells.get(n)
    for n in a.cells:
        print(f"{n}: terminal-to-terminal resistance per net, largest first")
        for net, ohm, x, y in wiring.nets(n)[:a.top]:
            print(f"  {net:12s} {ohm:8.2f} ohm  {x} - {y}")


def _rc_freeze(a):
    """The RC target's baselines (history: run once, on the tree they describe)."""
    from .charact import rctarget, table
    if a.what == "conly":
        p = rctarget.save_baseline("conly", rctarget.freeze_conly(a.rev))
    else:
        recs = {n: table.load(n) for n in table.table_cells()}
        p = rctarget.freeze_rc_before(recs, a.rev)
    print(f"baseline: {p}")


def _unmet(a):
    from . import unmet
    p = unmet.write()
    if a.print:
        print(p.read_text(), end="")
    else:
        print(f"report: {p}")


def _profile(a):
    from . import profile
    print(profile.text(), end="")
    if a.report:
        print(f"report: {profile.write()}")


def _release(a):
    """Tag the release, only when no stated figure is missed, unmeasured or unjudged
    (reports/unmet.md) and the work tree is clean (unmet.release_refusal)."""
    import subprocess
    from importlib.metadata import version
    from . import paths, unmet
    why = unmet.release_refusal()
    if why:
        sys.exit(f"idring release: refused, {why}")
    tag = f"v{version('idring')}"
    subprocess.run(["git", "-C", str(paths.ROOT), "tag", "-a", tag, "-m", f"idring {tag}"], check=True)
    print(f"tagged {tag}")


def _negative_values(argv: list) -> list:
    """`--temp -40,125` as users type it: argparse would take -40 for an option."""
    out, i = [], 0
    while i < len(argv):
        if argv[i].startswith("--") and "=" not in argv[i] and i + 1 < len(argv) and re.match(r"^-\d", argv[i + 1]):
            out.append(f"{argv[i]}={argv[i + 1]}")
            i += 2
        else:
            out.append(argv[i])
            i += 1
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="idring", description="SiGe CML/ECL cells and test die on IHP SG13G2")
    sub = ap.add_subparsers(dest="cmd", required=True)

    c = sub.add_parser("cells", help="build and inspect cells").add_subparsers(dest="sub", required=True)
    b = c.add_parser("build", help="generate GDS into build/cells/")
    b.add_argument("names", nargs="*")
    b.add_argument("--all", action="store_true")
    b.set_defaults(fn=_cells_build)
    c.add_parser("list", help="every cell name").set_defaults(fn=_cells_list, kit=False)
    i = c.add_parser("info", help="size, pins and files of a built cell")
    i.add_argument("cell")
    i.add_argument("--json", action="store_true")
    i.set_defaults(fn=_cells_info)

    pl = sub.add_parser("place", help="place and route a test structure (tests/cases/*.yaml), prove and trace it")
    pl.add_argument("case")
    pl.add_argument("--signoff", action="store_true", help="also the kit's DRC and LVS on the structure")
    pl.add_argument("--report", action="store_true", help="write reports/place_<name>.md and docs/place/<name>.png")
    pl.set_defaults(fn=_place)

    s = sub.add_parser("signoff", help="kit DRC and LVS on every cell and abutment array, the cut rule, the template")
    s.add_argument("cells", nargs="*")
    s.add_argument("--jobs", type=int, default=0, help="kit runs in flight at once (default: all; one per core runs at a time)")
    s.add_argument("--report", action="store_true", help="write reports/signoff.md")
    s.set_defaults(fn=_signoff)

    m = sub.add_parser("sim", help="simulate extracted cells (FO1 bench) per corner and temperature")
    m.add_argument("cells", nargs="+")
    m.add_argument("--corner", default="typ,slow")
    m.add_argument("--temp", default="-40,125", help="list a,b,c or range lo:hi:step")
    m.set_defaults(fn=_sim)

    b = sub.add_parser("bias", help="the bias cell").add_subparsers(dest="sub", required=True)
    bs = b.add_parser("sweep", help="tail current and swing against temperature")
    bs.add_argument("--temp", default="-40:150:5")
    bs.add_argument("--corner", default="typ,slow,fast")
    bs.add_argument("--report", action="store_true", help="write reports/bias.md and bias.png")
    bs.set_defaults(fn=_bias)

    ck = sub.add_parser("check", help="library checks").add_subparsers(dest="sub", required=True)
    bd = ck.add_parser("breakdown", help="worst npn13G2 Vce per cell")
    bd.add_argument("--hot", action="store_true", help="add the fast corner and 150 C")
    bd.add_argument("--report", action="store_true", help="write reports/breakdown.md")
    bd.set_defaults(fn=_breakdown)

    r = sub.add_parser("ring", help="extracted ring oscillator against the bench delay")
    r.add_argument("--cell", default="cml_buf_x1")
    r.add_argument("--corner", default="typ")
    r.add_argument("--temp", type=float, default=27.0)
    r.add_argument("--stages", type=int, default=5)
    r.set_defaults(fn=_ring)

    rp = sub.add_parser("report", help="regenerate reports").add_subparsers(dest="sub", required=True)
    rs = rp.add_parser("sim", help="reports/sim.md and bias.md (breakdown.md: `idring check breakdown --hot --report`)")
    rs.set_defaults(fn=_report_sim)

    v = sub.add_parser("views", help="regenerate LEF, Verilog, Liberty, datasheets, reports/table.md")
    v.add_argument("--no-images", action="store_true", help="skip the datasheets' PNGs")
    v.set_defaults(fn=_views)

    t = sub.add_parser("table", help="characterise every cell after extraction (bench, NLDM, pin caps)")
    t.add_argument("cells", nargs="*")
    t.add_argument("--corner", default=None, help="default: the library's corners (typ,slow,fast)")
    t.add_argument("--temp", default=None, help="default: the library's temperatures (-40,27,125)")
    t.set_defaults(fn=_table)

    rc = sub.add_parser("rc", help="the wiring's resistance: the RC target of docs/spec.md 4.6, per-net resistance, baselines") \
        .add_subparsers(dest="sub", required=True)
    rc.add_parser("report", help="reports/rc.md: C-only, RC before and RC after per cell and arc (typ 27 C)") \
        .set_defaults(fn=_rc_report)
    rk = rc.add_parser("check", help="the RC netlist with every wiring resistor shorted against the CC netlist (rc.shorted_tolerance)")
    rk.add_argument("cells", nargs="+")
    rk.set_defaults(fn=_rc_check)
    rn = rc.add_parser("nets", help="terminal-to-terminal resistance of each net of extracted cells")
    rn.add_argument("cells", nargs="+")
    rn.add_argument("--top", type=int, default=10, help="nets per cell (largest first)")
    rn.set_defaults(fn=_rc_nets)
    rf = rc.add_parser("freeze", help="write a baseline of rc_baseline.json (history: once, on its own tree)")
    rf.add_argument("what", choices=["conly", "rc-before"])
    rf.add_argument("--rev", default="41e3f6b", help="the commit the baseline describes")
    rf.set_defaults(fn=_rc_freeze)

    u = sub.add_parser("unmet", help="write reports/unmet.md: the figures not met, the mission items not built and the faults not rejected, from build/'s records")
    u.add_argument("--print", action="store_true", help="print the list")
    u.set_defaults(fn=_unmet, kit=False)
    sub.add_parser("release", help="tag the release (refused while reports/unmet.md holds a row or the tree has changes)").set_defaults(fn=_release, kit=False)
    pf = sub.add_parser("profile", help="core time of the heavy runs by kind (build/runs.jsonl), beside .ci/run's wall time")
    pf.add_argument("--report", action="store_true", help="write reports/ci.md")
    pf.set_defaults(fn=_profile, kit=False)

    a = ap.parse_args(_negative_values(sys.argv[1:] if argv is None else argv))
    try:
        if getattr(a, "kit", True):    # a wrong $PDK or a missing kit stops before any work;
            kit.pdk_root()             # the commands that read only build/'s records go on
        a.fn(a)
    except (kit.KitMissing, KeyError, FileNotFoundError, ValueError, CannotJudge) as e:
        sys.exit(f"idring: {e}")


if __name__ == "__main__":
    main()
