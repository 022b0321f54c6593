"""`idring sim`: extract, simulate per corner (one ngspice session each, in parallel),
measure, and keep the records in build/sim/<cell>.json."""
import json
from pathlib import Path

from .. import paths, runs
from ..cells import build as cbuild, get
from ..views import verilog
from . import bench, extract, ngspice

SIM = paths.BUILD / "sim"
BIAS = "cml_bias"


# The netlists a bench can read: RC, what every bench reads; CC (capacitance only) and the RC
# netlist with every wiring resistor shorted, the pair the RC netlist is checked by (extract.py)
NETLISTS = ("RC", "CC", "shorted")


def netlist(name: str, mode: str = "RC") -> bench.Netlist:
    """The extracted netlist of a library cell (built and extracted when needed) in one of
    NETLISTS: "shorted" is made from the RC netlist as it is now (extract.shorted)."""
    if mode not in NETLISTS:
        raise ValueError(f"unknown netlist {mode!r}; known: {', '.join(NETLISTS)}")
    spec = get(name)
    gds = cbuild.gds_path(name)
    if not gds.exists():
        cbuild.build(name)
    if mode == "shorted":
        rc = extract.extract(name, gds, spec.schematic, mode="RC")
        return bench.load(name, extract.shorted(rc, extract.extract_dir(name) / "shorted" / rc.name))
    return bench.load(name, extract.extract(name, gds, spec.schematic, mode=mode))


def parse_list(text: str, kind=float) -> list:
    """"a,b,c" or "lo:hi:step" (inclusive) -> list."""
    text = str(text).strip()
    if ":" in text:
        lo, hi, step = (float(v) for v in text.split(":"))
        if step <= 0 or hi < lo:
            raise ValueError(f"bad range {text!r}: want lo:hi:step with step > 0")
        n = int(round((hi - lo) / step))
        return [kind(lo + i * step) for i in range(n + 1)]
    return [kind(v) for v in text.split(",") if v.strip()]


def per_condition(fn, corners: list, temps: list, jobs: int = 0) -> list:
    """[fn(corner, T)] for every corner x temperature, in that order, as parallel jobs: one
    ngspice session per condition, so the cores stay busy to the end and a solver retry
    repeats one temperature, not a whole corner. Every condition is in flight at once; the
    ngspice runs wait for a core slot (runs.slot)."""
    conds = [(c, T) for c in corners for T in temps]
    with runs.Pool(max_workers=jobs or len(conds)) as ex:
        return list(ex.map(lambda ct: fn(*ct), conds))


def simulate(name: str, corners: list, temps: list, tag: str = "lib", jobs: int = 0,
             netlists: str = "RC", module: str | None = None, swap_outputs: bool = False) -> list:
    """Records for every corner x temperature, the cell and its bias cell both read as
    `netlists` (one of NETLISTS; the sources stay at the library's levels, measured on the RC
    netlists). `module`/`swap_outputs`: the cell judged against another Verilog module with its
    output rails exchanged (cml_and2 as NAND2)."""
    spec = get(name)
    if spec.function == "tie":             # no input: the DC test of its levels (tiebench.py)
        from . import tiebench
        return tiebench.simulate(name, corners, temps, tag=tag, netlists=netlists)
    if spec.cmos_outputs:
        from . import cmosbench
        return cmosbench.simulate(name, corners, temps, tag=tag, netlists=netlists)
    if spec.cmos_inputs:
        from . import cmosin
        return cmosin.simulate(name, corners, temps, tag=tag, netlists_mode=netlists)
    if spec.sequential:
        from . import seqbench
        return seqbench.simulate(name, corners, temps, tag=tag, netlists=netlists)
    if not spec.inputs:
        raise ValueError(f"{name} has no logic inputs; its DC test is `idring sim` of a logic cell "
                         f"(bias) or the sign-off (tap, fill)")
    ngspice.check_corners(corners)
    dut, bias = netlist(name, netlists), netlist(BIAS, netlists)
    table = verilog.truth_table(name, module=module)

    def one(corner, T):
        wd = SIM / name / f"{tag}_{corner}"
        deck, info = bench.build_deck(name, corner, [T], dut, bias, table, tag, swap_outputs)
        ngspice.run(ngspice.klu_deck(deck), wd, f"bench_{bench._t(T)}")
        return bench.measure(name, corner, [T], wd, info, table)

    return [r for rs in per_condition(one, corners, temps, jobs) for r in rs]


def save(name: str, recs: list) -> Path:
    """Merge records into build/sim/<cell>.json (a record per corner and temperature)."""
    p = SIM / f"{name}.json"
    old = json.loads(p.read_text()) if p.exists() else []
    key = lambda r: (r["corner"], r["temp_C"])
    merged = {key(r): r for r in old}
    merged.update({key(r): r for r in recs})
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(sorted(merged.values(), key=key), indent=1))
    tmp.replace(p)
    return p


def _num(v, width: int) -> str:
    """A table number, or '-' where the record has none (the converter's CMOS swing in VT)."""
    return f"{v:{width}.2f}" if v is not None else f"{'-':>{width}s}"


def table_text(recs: list) -> str:
    lines = [f"{'cell':14s} {'corner':6s} {'T/C':>5s} {'swing mV':>9s} {'band mV':>13s} {'/VT':>5s} "
             f"{'tail uA':>8s} {'arc':>6s} {'tpd ps':>7s} {'rise':>6s} {'fall':>6s} {'Vce max':>8s} func"]
    for r in recs:
        for a in r["arcs"] or [{}]:
            lines.append(f"{r['cell']:14s} {r['corner']:6s} {r['temp_C']:5g} {r['swing_mV']:9.1f} "
                         f"{str(r['band_mV']):>13s} {_num(r['swing_VT'], 5)} {r['tail_uA']:8.1f} "
                         f"{a.get('from', '-') + '>' + a.get('to', '-'):>6s} {a.get('delay_ps') or float('nan'):7.2f} "
                         f"{a.get('rise_ps', float('nan')):6.2f} {a.get('fall_ps', float('nan')):6.2f} "
                         f"{r['max_vce_V']:8.3f} {'ok' if r['function_ok'] else 'FAIL'}")
    return "\n".join(lines)
