"""The placement report (Markdown) and a plan-view PNG of a placed, routed structure.

The PNG is a plan drawn from the placement and the router's shapes (cells as outlined slices
named by instance, fill grey, each pair's Metal5 trunks and Metal4 stubs in one colour per
net, P solid, N lighter, VB and the rail straps in black): the kit's layer view of the GDS shows
every device label and hides the routes under them.
"""
import io
from pathlib import Path

from .. import tech
from .geometry import Routes
from .placer import Placement

UM = 1000.0


def _wire_lengths(routes: Routes) -> dict:
    out = {}
    for w in routes.wires:
        out[w.net] = out.get(w.net, 0) + w.length
    return out


def pair_rows(routes: Routes, tracks: dict) -> list:
    L = _wire_lengths(routes)
    rows = []
    for p in routes.pairs:
        lp, ln = L.get(p.p, 0), L.get(p.n, 0)
        rows.append({"pair": p.name, "track_p": tracks.get(p.p), "track_n": tracks.get(p.n),
                     "len_p_um": round(lp / UM, 3), "len_n_um": round(ln / UM, 3),
                     "mismatch_um": round(abs(lp - ln) / UM, 3), "tolerance_um": p.tolerance / UM})
    return rows


def markdown(case, case_path, p: Placement, routed, checks: dict) -> str:
    L = [f"# Structure {case.name}", ""] + ([case.description, ""] if case.description else []) + [
         f"Written by `idring place {case_path} --signoff --report` (idring/place/report.py).", "",
         f"- size: {p.width_um} x {p.height_um} um ({round(p.width_um * p.height_um)} um^2), {p.rows} rows, "
         f"{sum(1 for s in p.slots if s.cell != 'cml_fill')} cells and {sum(1 for s in p.slots if s.cell == 'cml_fill')} fill slices",
         f"- placement (CP-SAT, seed 1, one worker, deterministic limit): {p.status}, objective "
         f"{p.objective:.1f} um^2 (area + 2 x 0.42 um x pair length), bound {p.bound:.1f}, "
         f"half-perimeter pair wire {p.wirelength_um} um",
         f"- routing (CP-SAT track assignment): {routed.status}, stub length {routed.objective:.1f} um, "
         f"bound {routed.bound:.1f}; {len(routed.routes.shapes)} shapes, {len(routed.routes.pairs)} pairs", ""]
    L += ["## Rows", "", "| row | orientation | cells, left to right (column) |", "|---|---|---|"]
    for r in range(p.rows):
        cells = [f"{s.inst} {s.cell} ({s.x})" for s in p.row_of(r) if s.cell != "cml_fill"]
        L.append(f"| {r} | {'flipped' if r % 2 else 'upright'} | {', '.join(cells)} |")
    L += ["", "## Pairs", "", "Metal5 trunks on adjacent tracks (0.42 um pitch, 0.22 um apart), "
          "lengths = every drawn wire of the net (trunk and stubs).", "",
          "| pair | track P | track N | length P um | length N um | mismatch um | tolerance um |",
          "|---|---|---|---|---|---|---|"]
    for row in pair_rows(routed.routes, routed.tracks):
        L.append(f"| {row['pair']} | {row['track_p']} | {row['track_n']} | {row['len_p_um']} | {row['len_n_um']} | "
                 f"{row['mismatch_um']} | {row['tolerance_um']} |")
    if checks:
        L += ["", "## Checks", "", "| check | verdict | detail |", "|---|---|---|"]
        for k, (ok, detail) in checks.items():
            L.append(f"| {k} | {'pass' if ok else 'FAIL'} | {detail} |")
    return "\n".join(L) + "\n"


def plan_png(p: Placement, routes: Routes, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle
    from PIL import Image
    W, H = p.width_um, p.height_um
    fig, ax = plt.subplots(figsize=(16, 16 * H / W + 1.3))
    for s in p.slots:
        x0, y0 = s.x * tech.COL, s.row * tech.CELL_HEIGHT
        w = s.width * tech.COL
        if s.cell == "cml_fill":
            ax.add_patch(Rectangle((x0, y0), w, tech.CELL_HEIGHT, fc="0.85", ec="none"))
            continue
        ax.add_patch(Rectangle((x0, y0), w, tech.CELL_HEIGHT, fc="#f4f1e8", ec="0.3", lw=0.8))
        ax.text(x0 + w / 2, y0 + tech.CELL_HEIGHT * (0.2 if s.row % 2 else 0.8), f"{s.inst}\n{s.cell}",
                ha="center", va="center", fontsize=7, color="0.25")
    for k in range(p.rows + 1):
        ax.axhline(k * tech.CELL_HEIGHT, color="0.6", lw=0.6)
    colours = plt.get_cmap("tab10")
    nets = [q.name for q in routes.pairs]
    for r in routes.shapes:
        if r.layer not in ("Metal4", "Metal5", "Metal2"):
            continue
        base = r.net[:-2] if r.net[-2:] in ("_P", "_N") else None
        if base in nets:
            c = colours(nets.index(base) % 10)
            alpha = 1.0 if r.net.endswith("_P") else 0.45
        else:
            c, alpha = "black", 0.8
        ax.add_patch(Rectangle((r.x1 / UM, r.y1 / UM), (r.x2 - r.x1) / UM, (r.y2 - r.y1) / UM,
                               fc=c, ec="none", alpha=alpha))
    for q in routes.pairs:
        ys = [r.y1 for r in routes.shapes if r.net == q.p and r.layer == "Metal5"]
        xs = [r.x1 for r in routes.shapes if r.net == q.p and r.layer == "Metal5"]
        if ys:
            ax.text(min(xs) / UM, max(ys) / UM + 0.25, q.name, fontsize=6, color=colours(nets.index(q.name) % 10))
    ax.set_xlim(0, W)
    ax.set_ylim(-0.6, H + 0.6)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{p.name}: {p.rows} rows (odd rows flipped), pairs on Metal5 (P solid, N light), "
                 "stubs on Metal4; VB strap and rail straps black")
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, dpi=80, format="png")
    plt.close(fig)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    with Image.open(io.BytesIO(buf.getvalue())) as im:
        im.save(tmp, format="PNG", compress_level=9)
    tmp.replace(path)
    return path
