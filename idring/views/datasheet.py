"""A datasheet per cell (docs/cells/<cell>.md) and the library table (reports/table.md), both
from the characterisation records, set beside the kit's nearest CMOS cell (its area, delay and
leakage read from the kit's typical Liberty)."""
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import design, kit, paths
from ..cells import build as cbuild, get
from ..verdict import field

DOCS = paths.ROOT / "docs" / "cells"
KIT_LIB = ("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
KIT_NEAREST = {
    "cml_buf_x1": "sg13g2_buf_1", "cml_buf_x2": "sg13g2_buf_2", "cml_buf_x4": "sg13g2_buf_4",
    "cml_and2_x1": "sg13g2_and2_1", "cml_and2_x2": "sg13g2_and2_2", "cml_and3_x1": "sg13g2_and3_1",
    "cml_or3_x1": "sg13g2_or3_1", "cml_aoi21_x1": "sg13g2_a21oi_1", "cml_oai21_x1": "sg13g2_o21ai_1",
    "cml_aoi22_x1": "sg13g2_a22oi_1", "cml_nand4_x1": "sg13g2_nand4_1", "cml_nor6_x1": "sg13g2_nor4_1",
    "ecl_buf_x1": "sg13g2_buf_1", "ecl_and2_x1": "sg13g2_and2_1", "ecl_aoi21_x1": "sg13g2_a21oi_1",
    "cml_latch_x1": "sg13g2_dlhq_1", "cml_div2_x1": "sg13g2_dfrbp_1",
    "cmos2cml_x1": "sg13g2_buf_1",       # a CMOS-input buffer: the kit's nearest is its buffer
}
# a tie cell's two constants beside the kit's two tie cells (one constant each)
KIT_TIES = ("sg13g2_tiehi", "sg13g2_tielo")
POINT = (1, 1)          # NLDM grid point shown: middle transition, middle load


@lru_cache(maxsize=None)
def _kit_lib_text() -> str:
    return kit.kit_path(*KIT_LIB).read_text()


def kit_cell(name: str, text: str | None = None) -> dict | None:
    """{area_um2, leakage_nW, delay_ps (largest cell_rise/fall at the kit's grid point nearest
    15 ps / 10 fF), at} of a kit cell from its typical Liberty (or the Liberty `text`)."""
    if not name:
        return None
    text = _kit_lib_text() if text is None else text
    m = re.search(r"\n\s*cell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)\s*\{", text)
    if not m:
        return None
    start, depth, k = m.end(), 1, m.end()
    while depth:
        c = text[k]
        depth += c == "{"
        depth -= c == "}"
        k += 1
    body = text[start:k]
    area = float(re.search(r"\barea\s*:\s*([0-9.eE+-]+)", body).group(1))
    leak = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", body)
    unit = re.search(r'leakage_power_unit\s*:\s*"?1?([a-zA-Z]+)"?', text).group(1)
    scale = {"pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6}[unit]
    delays = []
    for tm in re.finditer(r"(cell_rise|cell_fall)\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\}", body, re.S):
        idx1 = re.search(r'index_1\s*\(\s*"([^"]+)"', tm.group(3))
        idx2 = re.search(r'index_2\s*\(\s*"([^"]+)"', tm.group(3))
        if not idx1 or not idx2:
            tpl = re.search(r"lu_table_template\s*\(\s*\"?" + re.escape(tm.group(2)) + r"\"?\s*\)\s*\{(.*?)\}", text, re.S)
            idx1 = re.search(r'index_1\s*\(\s*"([^"]+)"', tpl.group(1))
            idx2 = re.search(r'index_2\s*\(\s*"([^"]+)"', tpl.group(1))
        i1 = [float(v) for v in idx1.group(1).split(",")]
        i2 = [float(v) for v in idx2.group(1).split(",")]
        rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]+)"', tm.group(3).split("values")[1])]
        a = int(np.argmin([abs(v - 0.015) for v in i1]))          # kit units: ns, pF
        b = int(np.argmin([abs(v - 0.010) for v in i2]))
        delays.append((rows[a][b] * 1e3, i1[a] * 1e3, i2[b] * 1e3))
    d = max(delays, key=lambda x: x[0]) if delays else (None, None, None)
    return {"cell": name, "area_um2": area, "leakage_nW": float(leak.group(1)) * scale if leak else None,
            "delay_ps": d[0], "at": f"{d[1]:g} ps / {d[2]:g} fF" if d[0] else ""}


def worst_delay(rec, point=POINT):
    """The largest cell_rise or cell_fall of the record's arcs at the grid point (None: none)."""
    i, j = point
    v = [a[k][i][j] for a in rec["arcs"] for k in ("cell_rise", "cell_fall") if a.get(k) and a[k][i][j] is not None]
    return max(v) if v else None


def worst_fo1(rec) -> float:
    """The largest FO1 delay of the record's bench arcs (NaN: none measured)."""
    return max([a["delay_ps"] for a in rec["arcs_fo1"] if a.get("delay_ps")] or [float("nan")])


def span(values) -> tuple:
    """(least, largest) of the values."""
    values = list(values)
    return min(values), max(values)


def table_md(data: dict, path=paths.REPORTS / "table.md") -> Path:
    """The library table at typ 27 C with the kit's nearest cells beside it."""
    Path(path).write_text(table_text(data))
    return Path(path)


def table_text(data: dict) -> str:
    i, j = POINT
    L = ["# The library table", "",
         "Regenerate: `idring table` (extracted cells; NLDM grid point: "
         f"{design.NLDM_SLEWS_PS[i]:g} ps input transition, {design.NLDM_LOADS_FF[j]:g} fF per output rail "
         f"({design.NLDM_LOADS_CMOS_FF[j]:g} fF for the converter's CMOS output; {design.NLDM_SLEWS_CMOS_PS[i]:g} ps at a CMOS "
         "input)). Power = VCC x I (+ VDD x I), static, I the largest "
         "over the DC input states (docs/spec.md section 6.1). "
         "Kit: sg13g2_stdcell typ 1.20 V 25 C, nearest cell, largest cell_rise/fall at its grid point nearest "
         "15 ps / 10 fF; its leakage is static power too, its switching energy is not counted.", "",
         "## typ 27 C", "",
         "| cell | area (um2) | power (mW) | swing (mV) | delay (ps) | FO1 delay (ps) | max rate | kit cell | kit area (um2) | kit delay (ps) | kit leakage (nW) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    ties = {n: d for n, d in data.items() if get(n).function == "tie"}
    data = {n: d for n, d in data.items() if n not in ties}
    for n, d in data.items():
        rec = d.get("typ", {}).get(27.0)
        if rec is None:
            continue
        info = cbuild.info(n)
        area = info["width_um"] * info["height_um"]
        fo1 = worst_fo1(rec)
        rate = (f"{rec['max_toggle_GHz']} GHz toggle" if "max_toggle_GHz" in rec else
                f"{rec['max_rate_MHz']} MHz" if "max_rate_MHz" in rec else "-")
        k = kit_cell(KIT_NEAREST.get(n))
        kt = (f"{k['cell']} | {k['area_um2']:.1f} | {k['delay_ps']:.1f} | {k['leakage_nW']:.3g}" if k else "- | - | - | -")
        L.append(f"| {n} | {area:.0f} | {rec['power_mW']:.2f} | {rec['swing_mV']:.0f} | {worst_delay(rec):.2f} | "
                 f"{fo1:.2f} | {rate} | {kt} |")
    # the ranges that chose the NLDM grid, per corner (CI regenerates the typ and slow rows)
    L += ["", "## Ranges behind the NLDM grid", "",
          f"Grid: input transitions {', '.join(f'{v:g}' for v in design.NLDM_SLEWS_PS)} ps, loads "
          f"{', '.join(f'{v:g}' for v in design.NLDM_LOADS_FF)} fF per rail.", "",
          "| corner | output transitions, FO1 10-90 %, CML/ECL cells (ps) | input pin capacitance per rail (fF) |",
          "|---|---|---|"]
    for c in sorted({c for d in data.values() for c in d}):
        recs = [r for d in data.values() for r in d.get(c, {}).values()]
        tr = [v for r in recs if not get(r["cell"]).cmos_outputs for a in r["arcs_fo1"]
              for v in (a.get("rise_ps"), a.get("fall_ps")) if v is not None and v == v]
        # the CML/ECL input rails the grid's loads stand for (a CMOS input is driven by CMOS cells)
        caps = [v for r in recs for k, v in r["pins_fF"].items() if k not in get(r["cell"]).cmos_inputs]
        (t0, t1), (c0, c1) = span(tr), span(caps)
        L.append(f"| {c} | {t0:.1f} to {t1:.1f} | {c0:.2f} to {c1:.2f} |")
    if ties:
        L += tie_tables(ties)
    return "\n".join(L) + "\n"


def tie_tables(ties: dict) -> list:
    """The tie cells beside the kit's tie cells (typ 27 C), and their DC levels against their
    family buffer's at every corner and temperature of the records (docs/spec.md 4.8)."""
    from ..charact import levelmatch, tiebench
    kit = [kit_cell(k) for k in KIT_TIES]
    L = ["", "## Tie cells", "",
         "A constant pair: Z_P at the library's high level, Z_N at its low level (docs/spec.md 4.8). The kit "
         "holds a constant in two cells, one level each.", "",
         "| cell | area (um2) | power (mW) | swing (mV) | " + " | ".join(f"{k['cell']} area (um2) | {k['cell']} leakage (nW)"
                                                                 for k in kit if k) + " |",
         "|---|---|---|---|" + "---|---|" * len([k for k in kit if k])]
    for n, d in ties.items():
        rec = d.get("typ", {}).get(27.0)
        if rec is None:
            continue
        info = cbuild.info(n)
        L.append(f"| {n} | {info['width_um'] * info['height_um']:.0f} | {rec['power_mW']:.2f} | {rec['swing_mV']:.0f} | "
                 + " | ".join(f"{k['area_um2']:.1f} | {k['leakage_nW']:.3g}" for k in kit if k) + " |")
    L += ["", "### Tie levels against the family buffer", "",
          f"The extracted tie holding {tiebench.FANOUT} x1 inputs of its family's buffer on each rail (their true "
          "inputs on Z_P), DC, against the buffer's own levels at the same corner and temperature (driven and "
          "loaded by copies of itself: the levels every bench's sources use). Limit: each rail within "
          f"{levelmatch.limit_mV():g} mV (levels.match). From the opposite start: the levels the operating point "
          "comes to with Z_P and Z_N first held at the opposite state.", "",
          "| corner | T (C) | cell | buffer | Z_P (V) | buffer high (V) | high diff (mV) | Z_N (V) | buffer low (V) | "
          "low diff (mV) | from the opposite start (V) | within |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = sorted((c, T, n) for n, d in ties.items() for c in d for T in d[c])
    for c, T, n in rows:
        r = ties[n][c][T]
        lv, ref, end = r["levels"], r["reference"], r["opposite_start"]["end"]
        diff = levelmatch.diffs_mV(lv, ref)
        ok = "yes" if not levelmatch.judge(lv, ref) else "NO"
        L.append(f"| {c} | {T:g} | {n} | {ref['reference']} | {lv['high_V']:.4f} | {ref['high_V']:.4f} | "
                 f"{diff['high']:+.2f} | {lv['low_V']:.4f} | {ref['low_V']:.4f} | {diff['low']:+.2f} | "
                 f"{end['high_V']:.4f} / {end['low_V']:.4f} | {ok} |")
    return L


def layout_png(name: str, path: Path) -> Path:
    """The layout as the kit's editor shows it: with the kit's PCell library bound (a process
    that had not loaded it drew the devices' labels otherwise), so the picture does not depend
    on what the process did before."""
    import klayout.lay as lay
    kit.load_pcells()
    v = lay.LayoutView()
    v.load_layout(str(cbuild.gds_path(name)))
    v.max_hier()
    lyp = kit.kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp")
    v.load_layer_props(str(lyp))
    v.zoom_fit()
    info = cbuild.info(name)
    w = 1400
    h = max(200, int(w * info["height_um"] / info["width_um"] * 1.15))
    v.save_image(str(path), w, h)
    return path


# The waveform PNG is drawn from its own data, carried inside it (a compressed text chunk): the
# typ 27 C transient resampled at WAVE_POINTS times across the run, ps and V. Two extractions of one
# GDS can differ in their last capacitances (KLayout numbers unnamed nets in no fixed order and
# kpex's distribution follows the names: cml_nand4_x1's four capacitors by up to 0.5 aF), which
# moved the waveform by parts per million and redrew the PNG. So the picture is a function of its
# data alone (a test redraws it byte for byte from what it carries), and its data is compared with
# a fresh run as every other simulated number is (views/textcmp.py: 0.1 % or 0.001); `make` keeps
# a committed PNG whose data the fresh run reproduces so.
WAVE_POINTS = 700                  # one per pixel column of the 10 in x 70 dpi figure
WAVE_KEY = "idring-wave"


def wave_data(name: str) -> str | None:
    """The typ 27 C bench transient as text: a header (time_ps, then the traces drawn), then
    WAVE_POINTS rows, time to 0.01 ps and volts to 0.01 mV."""
    from ..charact import ngspice
    f = paths.BUILD / "sim" / name / "lib_typ" / "tran_27.0.txt"
    if not f.exists():
        return None
    d = ngspice.read_wrdata(f)
    spec = get(name)
    names = list(spec.cmos_inputs) + [f"{x}_{p}" for x in spec.inputs + spec.outputs for p in "PN"] \
        + list(spec.cmos_outputs)
    names = [n for n in names if f"v({n.lower()})" in d]
    t = d["time"] * 1e12
    grid = np.linspace(t[0], t[-1], WAVE_POINTS)
    cols = [grid] + [np.interp(grid, t, d[f"v({n.lower()})"]) for n in names]
    rows = [" ".join(["time_ps"] + names)]
    rows += [" ".join([f"{r[0]:.2f}"] + [f"{v:.5f}" for v in r[1:]]) for r in zip(*cols)]
    return "\n".join(rows) + "\n"


def draw_wave(name: str, data: str, path: Path) -> Path:
    """The PNG of `data` (wave_data's text), which it carries as the zTXt chunk WAVE_KEY."""
    import io
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image, PngImagePlugin
    lines = data.splitlines()
    head = lines[0].split()[1:]
    a = np.array([[float(v) for v in ln.split()] for ln in lines[1:]])
    t, col = a[:, 0] * 1e-3, {n: a[:, k + 1] for k, n in enumerate(head)}
    spec = get(name)
    sig = [(x, x, None) for x in spec.cmos_inputs] + [(x, f"{x}_P", f"{x}_N") for x in spec.inputs + spec.outputs] \
        + [(z, z, None) for z in spec.cmos_outputs]
    sig = [s for s in sig if s[1] in col]
    fig, axes = plt.subplots(len(sig), 1, figsize=(10, 1.3 * len(sig) + 0.6), sharex=True)
    axes = np.atleast_1d(axes)
    for ax, (lab, p, n) in zip(axes, sig):
        ax.plot(t, col[p], lw=0.8, label=p if n else lab)
        if n:
            ax.plot(t, col[n], lw=0.8, label=n)
        ax.set_ylabel("V")
        ax.legend(loc="upper right", fontsize=7)
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    fig.suptitle(f"{name}, extracted, typ 27 C")
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, dpi=70, format="png")
    plt.close(fig)
    info = PngImagePlugin.PngInfo()
    info.add_text(WAVE_KEY, data, zip=True)
    with Image.open(io.BytesIO(buf.getvalue())) as im:
        im.save(path, format="PNG", pnginfo=info, compress_level=9)
    return Path(path)


def carried_wave(path: Path) -> str | None:
    """The data a waveform PNG carries (None: no such chunk)."""
    from PIL import Image
    with Image.open(path) as im:
        im.load()
        return im.text.get(WAVE_KEY)


def wave_png(name: str, path: Path) -> Path | None:
    """Inputs and outputs of the typ 27 C bench transient; a PNG already at `path` whose data the
    fresh run reproduces (textcmp) is kept as it is."""
    from . import textcmp
    data = wave_data(name)
    if data is None:
        return None
    path = Path(path)
    if path.exists():
        old = carried_wave(path)
        if old and not textcmp.differences(old, data):
            return path
    return draw_wave(name, data, path)


def datasheet(name: str, d: dict, images: bool = True, docs: Path = DOCS) -> Path:
    """docs/cells/<cell>.md from the cell's records {corner: {temp: record}}, with its layout
    and waveform PNGs in docs/cells/img/ (images=False keeps the PNGs there)."""
    img = Path(docs) / "img"
    img.mkdir(parents=True, exist_ok=True)
    if images:
        layout_png(name, img / f"{name}.png")
        wave_png(name, img / f"{name}_wave.png")
    p = Path(docs) / f"{name}.md"
    p.write_text(datasheet_text(name, d))
    return p


def _v(x) -> str:
    return "-" if x is None else f"{x:.3f}"


def levels_text(r: dict) -> str:
    """A CMOS-input cell's DC levels against its family buffer's (the record's reference), mV."""
    ref = r["reference"]
    worst = {rail: max((st[f"{rail}_V"] - ref[f"{rail}_V"]) * 1e3 for st in r["levels_by_state"]) for rail in ("high", "low")}
    least = {rail: min((st[f"{rail}_V"] - ref[f"{rail}_V"]) * 1e3 for st in r["levels_by_state"]) for rail in ("high", "low")}
    return ", ".join(f"{rail} {least[rail]:+.2f}..{worst[rail]:+.2f} mV from {ref['reference']}" for rail in ("high", "low"))


def tie_datasheet_text(name: str, d: dict) -> str:
    """A tie cell's datasheet: its pins, schematic, layout, its DC levels against its family
    buffer's at every corner and temperature of the records, and the kit's tie cells beside it."""
    from ..charact import levelmatch, tiebench
    from .lef import pin_use
    spec = get(name)
    info = cbuild.info(name)
    rec = d.get("typ", {}).get(27.0)
    L = [f"# {name}", "", "Function: constant, Z_P = 1 and Z_N = 0 (Verilog `1'b1`, Liberty function \"1\" / \"0\").",
         f"Family {spec.family}, drive x{spec.drive}; pins at the "
         f"{'ECL level (one VBE below VCC)' if spec.level == 2 else 'CML level'}: {tiebench.RECEIVER[spec.level]}'s "
         "circuit with its inputs held and its high side sized for the receivers it holds (docs/spec.md 4.8), "
         "so its levels come from the same tail and track the buffer's over corner and temperature.",
         f"Size {info['width_um']} x {info['height_um']} um ({info['width_um'] * info['height_um']:.0f} um2).", "",
         "## Pins", "", "| pin | direction |", "|---|---|"]
    for p in spec.pins:
        use, direc = pin_use(spec, p)
        L.append(f"| {p} | {direc.lower()} {use.lower()} |")
    L += ["", "## Schematic", "", f"From `schematics/{name}.cdl` (hand-written; the layout is checked against it):", "",
          "```", spec.schematic.read_text().strip(), "```", "",
          "## Layout", "", f"![layout](img/{name}.png)", "", "## Characterisation", "",
          f"DC test (idring/charact/tiebench.py): the extracted cell holding {tiebench.FANOUT} inputs of "
          f"{tiebench.RECEIVER[spec.level]} on each rail (true inputs on Z_P), against that buffer's own levels; "
          f"each rail within {levelmatch.limit_mV():g} mV (levels.match). No input, so no arc and no waveform.", "",
          "| corner | T (C) | Z_P (V) | high diff (mV) | Z_N (V) | low diff (mV) | swing (mV) | VCC current (uA) | "
          "power (mW) | extra |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c in sorted(d):
        for T in sorted(d[c]):
            r = d[c][T]
            diff = levelmatch.diffs_mV(r["levels"], r["reference"])
            L.append(f"| {c} | {T:g} | {r['levels']['high_V']:.4f} | {diff['high']:+.2f} | {r['levels']['low_V']:.4f} | "
                     f"{diff['low']:+.2f} | {r['swing_mV']:.0f} | {field(r, 'tail_uA_max'):.0f} | {r['power_mW']:.2f} | "
                     f"Vce <= {r['max_vce_V']:.2f} V |")
    L += ["", "## Beside the kit", ""]
    kit = [k for k in (kit_cell(k) for k in KIT_TIES) if k]
    if kit and rec:
        L += ["| | this cell (typ 27 C, 3.3 V) | " + " | ".join(f"{k['cell']} (typ 25 C, 1.2 V)" for k in kit) + " |",
              "|---|---|" + "---|" * len(kit),
              f"| area (um2) | {info['width_um'] * info['height_um']:.0f} | " + " | ".join(f"{k['area_um2']:.1f}" for k in kit) + " |",
              f"| static power | {rec['power_mW']:.2f} mW | " + " | ".join(f"{k['leakage_nW']:.3g} nW" for k in kit) + " |"]
    else:
        L.append("The kit's tie cells are not in its Liberty, or this cell has no typ 27 C record.")
    return "\n".join(L) + "\n"


def datasheet_text(name: str, d: dict) -> str:
    spec = get(name)
    if spec.function == "tie":
        return tie_datasheet_text(name, d)
    info = cbuild.info(name)
    rec = d.get("typ", {}).get(27.0)
    func = spec.logic or {"latch": "Q follows D while CK is high, holds while CK is low",
                          "div2": "Q toggles on every rising CK edge"}.get(spec.sequential, spec.function)
    L = [f"# {name}", "", f"Function: `{func}`" + (" (NAND2: exchange Z_P and Z_N)" if "and2" in name else "") + ".",
         f"Family {spec.family}, drive x{spec.drive}; pins at the {'ECL level (one VBE below VCC)' if spec.level == 2 else 'CML level'}.",
         f"Size {info['width_um']} x {info['height_um']} um ({info['width_um'] * info['height_um']:.0f} um2).", "",
         "## Pins", "",
         "Input capacitance, typ 27 C, with the other inputs where the pin controls the output: "
         "large-signal (the charge an input edge moves over the swing, what the Liberty carries and a "
         "timing tool sums on a net) and small-signal (1 GHz AC at rest).", "",
         "| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |", "|---|---|---|---|"]
    from .lef import pin_use
    for p in spec.pins:
        use, direc = pin_use(spec, p)
        cap = rec["pins_fF"].get(p) if rec else None
        small = rec["pins_small_fF"].get(p) if rec else None
        L.append(f"| {p} | {direc.lower()} {use.lower()} | {cap if cap is not None else '-'} | "
                 f"{small if small is not None else '-'} |")
    L += ["", "## Schematic", "", f"From `schematics/{name}.cdl` (hand-written; the layout is checked against it):", "",
          "```", spec.schematic.read_text().strip(), "```", "",
          "## Layout", "", f"![layout](img/{name}.png)", "", "## Waveforms", "",
          ("The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:"
           if not spec.cmos_inputs else
           f"The extracted cell, its CMOS input at {design.SLEW_CMOS_PS:g} ps, driving the input of one cml_buf_x1, typ 27 C:"), "",
          f"![waveforms](img/{name}_wave.png)", "", "## Characterisation", "",
          ("Delay: largest of the arcs' cell_rise/fall at "
           f"{design.NLDM_SLEWS_PS[POINT[0]]:g} ps input transition and the middle load; FO1: the bench's delay "
           "driving a copy of itself at the library slew." if not spec.cmos_inputs else
           "Delay: largest of the arcs' cell_rise/fall at "
           f"{design.NLDM_SLEWS_CMOS_PS[POINT[0]]:g} ps CMOS input transition and the middle load; FO1: the bench's "
           f"delay (A's VDD/2 crossing to Z_P - Z_N crossing zero) at {design.SLEW_CMOS_PS:g} ps into one cml_buf_x1's "
           "input. VIL/VIH: from a DC sweep of A, the highest A with Z_P - Z_N at most minus the swing band's low "
           "edge and the lowest with it at least plus that edge (limits: docs/spec.md 4.8)."), "",
          "| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |",
          "|---|---|---|---|---|---|---|---|"]
    for c in sorted(d):
        for T in sorted(d[c]):
            r = d[c][T]
            fo1 = ", ".join(f"{a['from']}>{a['to']} {a['delay_ps']:.1f}" for a in r["arcs_fo1"] if a.get("delay_ps"))
            extra = []
            if "setup_ps" in r:
                extra.append(f"setup {r['setup_ps']:g} / hold {r['hold_ps']:g} ps")
            if "max_toggle_GHz" in r:
                extra.append(f"toggles to {r['max_toggle_GHz']} GHz")
            if "max_rate_MHz" in r:
                extra.append(f"rate {r['max_rate_MHz']} MHz, 1.2 V nodes <= {r['lv_max_V']} V")
            if "vil_V" in r:          # a CMOS input: its thresholds and levels (docs/spec.md 4.8)
                extra.append(f"VIL {_v(r['vil_V'])} / VIH {_v(r['vih_V'])} V; {levels_text(r)}")
            extra.append(f"Vce <= {r['max_vce_V']:.2f} V")
            L.append(f"| {c} | {T:g} | {r['swing_mV']:.0f} | {field(r, 'tail_uA_max'):.0f} | {r['power_mW']:.2f} | "
                     f"{worst_delay(r):.2f} | {fo1} | {'; '.join(extra)} |")
    k = kit_cell(KIT_NEAREST.get(name))
    L += ["", "## Beside the kit", ""]
    if k and rec:
        L += ["| | this cell (typ 27 C, 3.3 V) | " + k["cell"] + " (typ 25 C, 1.2 V) |", "|---|---|---|",
              f"| area (um2) | {info['width_um'] * info['height_um']:.0f} | {k['area_um2']:.1f} |",
              f"| delay (ps) | {worst_delay(rec):.2f} | {k['delay_ps']:.1f} ({k['at']}) |",
              f"| static power | {rec['power_mW']:.2f} mW | {k['leakage_nW']:.3g} nW |"]
    else:
        L.append("No kit cell does this (the kit has no CML-to-CMOS converter).")
    return "\n".join(L) + "\n"
