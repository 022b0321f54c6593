"""The library's measured state: simulate every logic cell, sweep the bias, run the ring,
check breakdown, and write reports/sim.md, reports/bias.md (+ bias.png), reports/breakdown.md."""
import time
from pathlib import Path

from .. import cells, design, paths, spec
from . import bias as biasmod, extract, ring, sim

CI_CORNERS, CI_TEMPS = spec.words("conditions.ci_corners"), list(spec.floats("conditions.ci_temps"))
# the library's views (Liberty, datasheets, reports/table.md): what `make` characterises and
# what is committed; CI regenerates and compares the CI_CORNERS part of them
LIBRARY_CORNERS = spec.words("conditions.library_corners")
LIBRARY_TEMPS = list(spec.floats("conditions.library_temps"))
REPORT_CORNERS, REPORT_TEMPS = CI_CORNERS, CI_TEMPS
HOT_CORNERS, HOT_TEMPS = spec.words("conditions.hot_corners"), list(spec.floats("conditions.hot_temps"))
VCE_MAX = spec.get("vce.max")        # npn13G2 vce_max in the kit's model file (docs/spec.md 4.2)


def logic_cells() -> list:
    return [n for n in cells.names() if cells.get(n).inputs or cells.get(n).cmos_inputs]


def _saved(name, corners, temps):
    """The records of build/sim/<cell>.json for exactly these conditions, if all are there
    and newer than the cell's extracted netlist (`idring table` leaves them)."""
    import json
    p = sim.SIM / f"{name}.json"
    net = paths.BUILD / "pex" / name / f"{name}.pex.spice"
    if not p.exists() or not net.exists() or p.stat().st_mtime < net.stat().st_mtime:
        return None
    recs = [r for r in json.loads(p.read_text()) if r["corner"] in corners and r["temp_C"] in temps]
    return recs if len(recs) == len(corners) * len(temps) else None


def run_library(corners, temps, progress=True) -> dict:
    out = {}
    for i, n in enumerate(logic_cells(), 1):
        t0 = time.time()
        recs = _saved(n, corners, temps)
        if recs is None:
            recs = sim.simulate(n, corners, temps)
            sim.save(n, recs)
        out[n] = recs
        if progress:
            print(f"[{i}/{len(logic_cells())}] {n}: {len(recs)} corner x temperature points "
                  f"({time.time() - t0:.1f} s)", flush=True)
    return out


def worst_vce(recs_by_cell: dict) -> tuple:
    """({cell: its record of the highest max_vce_V}, (record of the highest bias_max_vce_V over
    every cell, its cell) or None): the reductions the breakdown report is written from."""
    worst, bias_worst = {}, None
    for n, recs in recs_by_cell.items():
        worst[n] = max(recs, key=lambda r: r["max_vce_V"])
        b = max(recs, key=lambda r: r["bias_max_vce_V"])
        if bias_worst is None or b["bias_max_vce_V"] > bias_worst[0]["bias_max_vce_V"]:
            bias_worst = (b, n)
    return worst, bias_worst


def breakdown(recs_by_cell: dict) -> list:
    """Worst npn13G2 Vce per cell: [{cell, device, vce_V, corner, temp_C, where}]."""
    rows = []
    worst_by_cell, bias_worst = worst_vce(recs_by_cell)
    for n, worst in worst_by_cell.items():
        names = extract.schematic_names(sim.netlist(n).sub, cells.get(n).schematic)
        inst, cond = worst["max_vce_device"].split(" ", 1)
        dev = names.get(inst.split(".", 1)[1], inst)
        rows.append({"cell": n, "device": dev, "vce_V": worst["max_vce_V"], "corner": worst["corner"],
                     "temp_C": worst["temp_C"], "where": cond.strip("()")})
    if bias_worst:
        b, n = bias_worst
        names = extract.schematic_names(sim.netlist(sim.BIAS).sub, cells.get(sim.BIAS).schematic)
        inst, cond = b["bias_max_vce_device"].split(" ", 1)
        rows.append({"cell": sim.BIAS, "device": names.get(inst.split(".", 1)[1], inst),
                     "vce_V": b["bias_max_vce_V"], "corner": b["corner"], "temp_C": b["temp_C"],
                     "where": f"{cond.strip('()')} of the {n} bench"})
    return rows


def breakdown_text(rows) -> str:
    lines = [f"{'cell':14s} {'device':8s} {'Vce max V':>9s} {'corner':6s} {'T/C':>6s}  where"]
    for r in rows:
        flag = "" if r["vce_V"] < VCE_MAX else "  OVER 1.6 V"
        lines.append(f"{r['cell']:14s} {r['device']:8s} {r['vce_V']:9.3f} {r['corner']:6s} "
                     f"{r['temp_C']:6g}  {r['where']}{flag}")
    return "\n".join(lines)


def _fmt(v, nd=2):
    return "-" if v is None or v != v else f"{v:.{nd}f}"


def write_sim_md(recs_by_cell: dict, ring_rec: dict | None, path=paths.REPORTS / "sim.md") -> Path:
    L = ["# Extracted simulation", "",
         "Regenerate: `idring report sim` (typ and slow at -40, 27, 125 C; the fast corner and 150 C are "
         "`make hot`'s, reports/breakdown.md).",
         "klayout-pex 2.5D RC netlists (the wiring's R and C, TICER-reduced) of every cell and of the bias "
         "cell; ngspice, kit corners typ = hbt_typ/res_typ, slow = hbt_wcs/res_wcs, fast = hbt_bcs/res_bcs. "
         "Each cell drives a copy of itself (FO1) from a source between the library's own levels at that "
         f"corner and temperature (charact/levels.py) with {design.SLEW_PS:g} ps slew; "
         f"VB from the extracted cml_bias. Band = {design.BAND_VT[0]:g}..{design.BAND_VT[1]:g} VT (design.py).", "",
         "| cell | corner | T (C) | swing (mV) | band (mV) | swing/VT | tail (uA) | arc | delay (ps) | rise (ps) | fall (ps) | max Vce (V) | function |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n, recs in recs_by_cell.items():
        for r in sorted(recs, key=lambda r: (r["corner"], r["temp_C"])):
            for a in r["arcs"]:
                band = r["band_mV"]
                inband = band is None or band[0] <= r["swing_mV"] <= band[1]
                btxt = "CMOS" if band is None else f"{band[0]:.0f}-{band[1]:.0f}"
                vt = "-" if r["swing_VT"] is None else f"{r['swing_VT']:.2f}"
                L.append(f"| {n} | {r['corner']} | {r['temp_C']:g} | {r['swing_mV']:.1f}{'' if inband else ' OUT'} | "
                         f"{btxt} | {vt} | {r['tail_uA']:.0f} | "
                         f"{a['from']}->{a['to']} | {_fmt(a['delay_ps'])} | {_fmt(a['rise_ps'])} | {_fmt(a['fall_ps'])} | "
                         f"{r['max_vce_V']:.3f} | {'ok' if r['function_ok'] else 'FAIL'} |")
    seq = [(n, r) for n, recs in recs_by_cell.items() for r in recs if "setup_ps" in r or "max_toggle_GHz" in r
           or "max_rate_MHz" in r]
    if seq:
        L += ["", "## Clocked cells and the converter", "",
              "Latch: setup/hold from a 1 ps sweep of D against the closing CK edge; divider: highest clock "
              "at which Q divides by two with its output swinging at least the band's low edge (6 VT); converter: highest input rate at "
              "which Z makes full 1.2 V swings into the pad's input capacitance, and the highest voltage on any "
              "1.2 V device's node.", "",
              "| cell | corner | T (C) | setup (ps) | hold (ps) | max toggle (GHz) | converter rate (MHz) | 1.2 V node max (V) |",
              "|---|---|---|---|---|---|---|---|"]
        for n, r in sorted(seq, key=lambda x: (x[0], x[1]["corner"], x[1]["temp_C"])):
            L.append(f"| {n} | {r['corner']} | {r['temp_C']:g} | {_fmt(r.get('setup_ps'), 1)} | {_fmt(r.get('hold_ps'), 1)} | "
                     f"{r.get('max_toggle_GHz', '-')} | {r.get('max_rate_MHz', '-')} | {_fmt(r.get('lv_max_V'), 3)} |")
    cin = [(n, r) for n, recs in recs_by_cell.items() for r in recs if "vil_V" in r]
    if cin:
        from . import levelmatch
        vdd = spec.get("supply.vdd")
        L += ["", "## The CMOS input", "",
              f"cmos2cml (docs/spec.md 4.8): A from a source between 0 and VDD at {design.SLEW_CMOS_PS:g} ps, the output "
              "loaded by one cml_buf_x1's input. VIL/VIH from a DC sweep of A: the highest A with Z_P - Z_N at most "
              "minus the swing band's low edge, the lowest with it at least plus that edge; limits VIL at least "
              f"{spec.get('cmos_in.vil') * vdd:.2f} V, VIH at most {spec.get('cmos_in.vih') * vdd:.2f} V. Levels: each DC "
              f"state's high and low rail against cml_buf_x1's at the same condition (charact/levels.py), at most "
              f"{spec.get('levels.match'):g} mV apart (levels.match).", "",
              "| cell | corner | T (C) | VIL (V) | VIH (V) | high rail - buffer's (mV) | low rail - buffer's (mV) | A small-signal (fF) |",
              "|---|---|---|---|---|---|---|---|"]
        for n, r in sorted(cin, key=lambda x: (x[0], x[1]["corner"], x[1]["temp_C"])):
            d = [levelmatch.diffs_mV(st, r["reference"]) for st in r["levels_by_state"]]
            hi = max((x["high"] for x in d), key=abs)
            lo = max((x["low"] for x in d), key=abs)
            L.append(f"| {n} | {r['corner']} | {r['temp_C']:g} | {_fmt(r['vil_V'], 3)} | {_fmt(r['vih_V'], 3)} | "
                     f"{hi:+.2f} | {lo:+.2f} | {_fmt(max(r['pin_small_by_state_fF']), 2)} |")
    if ring_rec:
        L += ["", "## Ring oscillator", "",
              f"{ring_rec['stages']} x {ring_rec['cell']}, extracted, {ring_rec['corner']} {ring_rec['temp_C']:g} C: "
              f"{'oscillates' if ring_rec['oscillates'] else 'DOES NOT oscillate'} at {ring_rec['freq_GHz']:.2f} GHz "
              f"(amplitude {ring_rec['amplitude_mV']:.0f} mV single-ended). 1/(2*{ring_rec['stages']}*td) with the "
              f"bench delay td = {ring_rec['bench_delay_ps']:.2f} ps gives {ring_rec['expected_GHz']:.2f} GHz: "
              f"error {100 * ring_rec['error']:+.1f} % (margin stated before the run: +-{100 * ring_rec['margin']:.0f} %)."]
    Path(path).write_text("\n".join(L) + "\n")
    return Path(path)


def write_breakdown_md(rows, path=paths.REPORTS / "breakdown.md", corners=None, temps=None) -> Path:
    L = ["# Breakdown", "",
         f"Worst collector-emitter voltage of any npn13G2 per cell, over every DC input state and the "
         f"transient of the bench, corners {', '.join(corners or [])}, temperatures "
         f"{', '.join(f'{t:g}' for t in temps or [])} C. Limit: {VCE_MAX} V (kit model vce_max). "
         "Regenerate: `idring report sim` or `idring check breakdown --hot --report`.", "",
         "| cell | device | max Vce (V) | corner | T (C) | where |", "|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['cell']} | {r['device']} | {r['vce_V']:.3f}{'' if r['vce_V'] < VCE_MAX else ' OVER'} | "
                 f"{r['corner']} | {r['temp_C']:g} | {r['where']} |")
    Path(path).write_text("\n".join(L) + "\n")
    return Path(path)


def bias_plot(recs: list, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(11, 4.2))
    for k, c in enumerate(sorted({r["corner"] for r in recs})):
        rs = [r for r in recs if r["corner"] == c]
        T = [r["temp_C"] for r in rs]
        col = f"C{k}"
        a1.plot(T, [r["swing_mV"] for r in rs], color=col, label=f"swing, {c}")
        a2.plot(T, [r["tail_uA"] for r in rs], color=col, label=f"tail, {c}")
        a2.plot(T, [r["hand_uA"] for r in rs], "--", color=col, label=f"hand VT ln(A2/A1)/R, {c}")
    T = sorted({r["temp_C"] for r in recs})
    a1.fill_between(T, [design.band_mv(t)[0] for t in T], [design.band_mv(t)[1] for t in T],
                    alpha=0.15, label=f"band {design.BAND_VT[0]:g}-{design.BAND_VT[1]:g} VT")
    a1.set_xlabel("T (C)"), a1.set_ylabel("cml_buf_x1 swing (mV)"), a1.legend(fontsize=8), a1.grid(alpha=0.3)
    a2.set_xlabel("T (C)"), a2.set_ylabel("tail current (uA)"), a2.legend(fontsize=8), a2.grid(alpha=0.3)
    fig.suptitle("cml_bias driving cml_buf_x1, extracted")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return Path(path)


def write_bias_md(recs: list, path=paths.REPORTS / "bias.md", placement_rows=None) -> Path:
    png = bias_plot(recs, Path(path).with_suffix(".png"))
    L = ["# Bias", "",
         "Regenerate: `idring bias sweep --temp -40:150:5 --corner typ,slow,fast --report`.",
         f"cml_bias (VB = VBE + (R2/R3)·ln(A2/A1)·VT, A2/A1 = {design.BIAS_NX2}/{design.BIAS_NX1} by Nx) "
         "driving one cml_buf_x1, both extracted. Hand value: VT·ln(A2/A1)/R with R = RE·R3/R2 "
         f"= {biasmod.r_eff('typ'):.1f} ohm at typ (rppd sheet resistance scaled per corner).", "",
         f"![swing and current against temperature]({png.name})", "",
         "| corner | T (C) | tail (uA) | hand (uA) | meas/hand | swing (mV) | swing/VT | band (mV) | VB (V) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in recs:
        if r["temp_C"] % 20 == 0 or r["temp_C"] in (-40, 125, 150):
            L.append(f"| {r['corner']} | {r['temp_C']:g} | {r['tail_uA']:.0f} | {r['hand_uA']:.0f} | "
                     f"{r['tail_uA'] / r['hand_uA']:.3f} | {r['swing_mV']:.1f} | {r['swing_VT']:.2f} | "
                     f"{r['band_mV'][0]:.0f}-{r['band_mV'][1]:.0f} | {r['vb_V']:.3f} |")
    if placement_rows:
        from . import placement
        L += ["", "## Placement rule", "",
              f"N extracted cml_buf_x1 on one VB track (Metal3, {placement.M3_SHEET * 1e3:.0f} mohm/sq, 0.30 um), "
              "cml_bias in the middle; worst deviation of a gate's tail current from that of a gate alone on its "
              f"bias cell. Rule (spread <= {100 * design.BIAS_MAX_SPREAD:.0f} %): **one cml_bias per "
              f"{placement.rule(placement_rows)} x1 tails** (design.BIAS_GATES_PER_CELL = {design.BIAS_GATES_PER_CELL}).", "",
              "| corner | T (C) | gates | row (um) | tail min..max (uA) | alone (uA) | worst deviation |", "|---|---|---|---|---|---|---|"]
        for r in placement_rows:
            L.append(f"| {r['corner']} | {r['temp_C']:g} | {r['gates']} | {r['row_um']:.0f} | {r['tail_uA_min']:.0f}..{r['tail_uA_max']:.0f} | "
                     f"{r['single_uA']:.0f} | {100 * r['worst_dev']:.1f} % |")
    Path(path).write_text("\n".join(L) + "\n")
    return Path(path)
