"""`idring place CASE.yaml`: a structure from its YAML to a routed GDS, its netlist, the z3
proof and the networkx trace (and, with sign-off, the kit's DRC and LVS).

Everything is written into build/place/<name>.partial/ and moved to build/place/<name>/ only
when the whole run has succeeded: a bad case or a failed step leaves nothing behind."""
import json
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from . import case as case_mod
from . import layout, netlist, placer, router


@dataclass
class Built:
    case: case_mod.Case
    placement: placer.Placement
    routed: router.Result
    dir: Path
    gds: Path
    cdl: Path
    routes_json: Path


def out_dir(name: str) -> Path:
    return paths.BUILD / "place" / name


def _cells(c) -> None:
    """Build the library cells a structure needs that are not built yet."""
    from ..cells import build as cbuild
    for n in sorted(set(c.cells.values()) | {"cml_bias", "cml_fill"}):
        if not cbuild.gds_path(n).exists():
            cbuild.build(n)


def build(path, out: Path | None = None, log=print) -> Built:
    c = case_mod.load(path)
    _cells(c)
    final = Path(out) if out else out_dir(c.name)
    work = final.with_name(final.name + ".partial")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    try:
        cdl = netlist.write(c, work / f"{c.name}.cdl")
        t0 = time.time()
        p = placer.place(c)
        log(f"place: {p.status}, objective {p.objective:.1f} um^2, bound {p.bound:.1f}, "
            f"{p.seconds:.2f} s; {p.width_um} x {p.height_um} um, pair wire {p.wirelength_um} um")
        ly = layout.assemble(p)
        r = router.route(c, p, ly)
        log(f"route: {r.status}, stub length {r.objective:.1f} um (bound {r.bound:.1f}), {r.seconds:.2f} s; "
            f"{len(r.routes.shapes)} shapes, {len(r.routes.pairs)} pairs")
        layout.draw(ly, r.routes, r.labels)
        gds = layout.write(ly, work / f"{c.name}.gds")
        rj = r.routes.save(work / "routes.json")
        (work / "placement.json").write_text(json.dumps(
            {"status": p.status, "objective": p.objective, "bound": p.bound, "width_um": p.width_um,
             "height_um": p.height_um, "slots": [s.__dict__ for s in p.slots]}, indent=0))
        if final.exists():
            shutil.rmtree(final)
        work.replace(final)
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    log(f"total {time.time() - t0:.1f} s -> {final}")
    return Built(c, p, r, final, final / gds.name, final / cdl.name, final / rj.name)


def run(path, signoff: bool = False, report_to_repo: bool = False, log=print) -> tuple:
    """build, then every check; (Built, {check: (ok, detail)}). The report and the plan PNG go
    beside the GDS, and with report_to_repo to reports/place_<name>.md and docs/place/."""
    from . import report, signoff as so
    b = build(path, log=log)
    res = so.checks(b, kit=signoff, log=log)
    if signoff:
        so.save_record(b.case.name, res)
    md = paths.write_text(b.dir / "report.md", report.markdown(b.case, path, b.placement, b.routed, res))
    png = report.plan_png(b.placement, b.routed.routes, b.dir / f"{b.case.name}.png")
    if report_to_repo:
        for src, dest in ((md, paths.REPORTS / f"place_{b.case.name}.md"),
                          (png, paths.ROOT / "docs" / "place" / png.name)):
            dest.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, dest)
    return b, res
