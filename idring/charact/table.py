"""`idring table`: every cell measured after extraction, per corner and temperature:
the FO1 bench (swing, current, delays, function, Vce; setup/hold, toggle rate, converter
rate), the NLDM grid (with each input rail's large-signal capacitance), the small-signal input
pin capacitances, and the bias cell's own supply current. Records in build/table/<cell>.json;
the Liberty files and reports/table.md are written from them."""
import json
import time
from pathlib import Path

from .. import paths, runs
from ..cells import get
from ..views import liberty
from . import bias as biasmod, nldm, pincap, report, sim, tiebench

TABLE = paths.BUILD / "table"


def power_mW(name: str, bench_rec: dict) -> float:
    """The static power of a bench record as a Liberty user reads it: VCC x the largest supply
    current over the DC input states (plus VDD x its largest, on a converter), docs/spec.md
    liberty.leakage = max, by the Liberty writer's own function (no second copy)."""
    return round(liberty.leakage_mW(name, bench_rec), 4)


def characterise(name, corners, temps, progress=False) -> dict:
    """{corner: {temp: record}} for one cell."""
    t0 = time.time()
    if tiebench.is_tie(name):
        return characterise_tie(name, corners, temps)
    bench = sim.simulate(name, corners, temps)
    sim.save(name, bench)
    cmos_in = bool(get(name).cmos_inputs)
    if cmos_in:       # a CMOS input (cmos2cml): its own grid, its small-signal figure from the bench
        from . import cmosin
        grid = cmosin.nldm_grid(name, corners, temps)
    else:
        grid = nldm.characterise(name, corners, temps)
    empty = [(c, T) for c, v in grid.items() for T, g in v.items() if not g["arcs"]]
    if empty:
        raise RuntimeError(f"{name}: the NLDM run measured no arc at {empty}; see build/sim/{name}/nldm_*")
    vb = {}
    for b in bench:
        vb.setdefault(b["corner"], {})[b["temp_C"]] = b["vb_V"]
    caps = ({b["corner"]: {} for b in bench} if cmos_in else pincap.measure(name, corners, temps, vb))
    for b in bench if cmos_in else ():
        caps[b["corner"]][b["temp_C"]] = b["pins_small_fF"]
    out = {}
    for b in bench:
        c, T = b["corner"], b["temp_C"]
        rec = dict(b)
        rec["arcs_fo1"] = rec.pop("arcs")
        rec["arcs"] = grid[c][T]["arcs"]
        # the Liberty's pin capacitance: large-signal, the pin switching where it controls the
        # output (nldm.py); the small-signal figure beside it for the datasheet (pincap.py)
        rec["pins_fF"] = grid[c][T]["pins_fF"]
        rec["pins_small_fF"] = caps[c][T]
        rec["power_mW"] = power_mW(name, b)
        rec.pop("vce_V", None)
        out.setdefault(c, {})[T] = rec
    _write(name, out)
    if progress:
        print(f"  {name}: {len(bench)} conditions ({time.time() - t0:.0f} s)", flush=True)
    return out


def characterise_tie(name, corners, temps) -> dict:
    """{corner: {temp: record}} of a tie cell: its DC test alone (tiebench.py; no input, so no
    arc, NLDM grid or pin capacitance), with its static power."""
    out = {}
    recs = sim.simulate(name, corners, temps)
    sim.save(name, recs)
    for b in recs:
        rec = dict(b, arcs_fo1=[], arcs=[], pins_fF={}, pins_small_fF={}, power_mW=power_mW(name, b))
        out.setdefault(b["corner"], {})[b["temp_C"]] = rec
    _write(name, out)
    return out


def _write(name: str, out: dict) -> Path:
    """Merge {corner: {temp: record}} into build/table/<name>.json (the other corners and
    temperatures of earlier runs kept), written whole or not at all."""
    TABLE.mkdir(parents=True, exist_ok=True)
    merged = {}
    try:
        merged = load(name)
    except FileNotFoundError:
        pass
    for c, v in out.items():
        merged.setdefault(c, {}).update(v)
    tmp = TABLE / f"{name}.json.tmp"
    tmp.write_text(json.dumps({c: {str(t): r for t, r in v.items()} for c, v in merged.items()}, indent=1))
    tmp.replace(TABLE / f"{name}.json")
    return TABLE / f"{name}.json"


def characterise_bias(corners, temps) -> dict:
    """{corner: {temp: record}} of the bias cell: its own supply current (bias.supply), the
    Liberty's cml_bias cell."""
    out = biasmod.supply(corners, temps)
    _write(sim.BIAS, out)
    return out


def load(name) -> dict:
    p = TABLE / f"{name}.json"
    if not p.exists():
        raise FileNotFoundError(f"{name} is not characterised: run `idring table`")
    d = json.loads(p.read_text())
    return {c: {float(t): r for t, r in v.items()} for c, v in d.items()}


def table_cells() -> list:
    """The cells `idring table` characterises: every logic cell, and the tie cells (DC only)."""
    return report.logic_cells() + tiebench.ties()


def extract_all(names) -> None:
    """Every cell's extracted netlist (and the bias cell's), the kpex runs in parallel: each holds
    a core slot (runs.slot) and its own lock and folder."""
    with runs.Pool(max_workers=len(names) + 1) as ex:
        list(ex.map(sim.netlist, list(names) + [sim.BIAS]))


def run(corners, temps, names=None, progress=True) -> dict:
    """Every cell characterised at corners x temps. All cells are in flight at once: their runs
    wait for a core slot (runs.slot), the largest first, so no core idles while one cell's
    slowest condition finishes and the run does not end on one big deck."""
    names = names or table_cells()
    extract_all(names)
    done = []

    def one(n):
        t0 = time.time()
        d = characterise(n, corners, temps, progress=False)
        done.append(n)
        if progress:
            print(f"[{len(done)}/{len(names)}] {n}: {len(corners) * len(temps)} conditions "
                  f"({time.time() - t0:.0f} s)", flush=True)
        return n, d

    with runs.Pool(max_workers=len(names) + 1) as ex:
        bias = ex.submit(characterise_bias, corners, temps)
        data = dict(ex.map(one, names))
        bias.result()
    return {n: data[n] for n in names}


def write_libs(data: dict) -> list:
    """One Liberty file per corner and temperature present in every cell's records, with the
    bias cell's record of that condition (build/table/cml_bias.json; none: no file)."""
    conds = sorted({(c, t) for v in data.values() for c, ts in v.items() for t in ts})
    bias = load(sim.BIAS)
    out = []
    for c, t in conds:
        recs = {n: v[c][t] for n, v in data.items() if c in v and t in v[c]}
        if t not in bias.get(c, {}):
            raise liberty.IncompleteRecord(f"{sim.BIAS}: no record at {c} {t:g} C; run `idring table`")
        recs[sim.BIAS] = bias[c][t]
        out.append(liberty.write(c, t, recs))
    return out
