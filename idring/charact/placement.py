"""The bias placement rule: how many gates one cml_bias may feed.

A row of N extracted cml_buf_x1 abutted on one VB track, the extracted cml_bias in the middle
of the row; the track between neighbouring cells is a resistor of the cell's width of Metal3
(0.30 um wide, 88 mohm/sq from the kit's klayout-pex technology). Each gate draws its tail's
base current from VB; the bias cell's output resistance and the track's IR drop lower VB
along the row. Measured at DC for every corner and temperature asked: the tail current of
every gate against that of a gate alone on its own bias cell.

The rule (bias.max_spread, docs/spec.md section 4.4): the largest N for which every gate's tail current stays
within that fraction of the single gate's.
"""
import numpy as np

from .. import paths, runs, tech
from ..cells import build as cbuild
from . import bench, levels, limits, ngspice, sim

M3_SHEET = 0.088              # ohm/sq, Metal3 (klayout-pex ihp-sg13g2 technology)
GATE = "cml_buf_x1"
COUNTS = [1, 4, 8, 16, 24, 32, 48, 64]


def deck(corner, temps, n, bias, gate, width_um):
    r_seg = M3_SHEET * width_um / tech.VB_WIDTH
    L = [f"* idring bias placement: {n} x {GATE}, corner {corner}", ngspice.model_lines(corner).rstrip(),
         ngspice.OPTIONS, f".include {bias.path}", f".include {gate.path}", f"VCC vcc 0 {tech.VCC}"]
    mid = n // 2
    L.append(bench.instance("xbias", bias, {"VCC": "vcc", "VEE": "0", "VB": f"vb{mid}"}))
    # every gate's input A = 1 from a copy of the gate on the bias cell's own track
    L += levels.driver(gate, "a", vb=f"vb{mid}")
    L.append(ngspice.nodeset_vb(f"vb{mid}"))
    for k in range(n):
        L.append(f"VM{k} vcc vcc{k} 0")
        L.append(bench.instance(f"xg{k}", gate, {"VCC": f"vcc{k}", "VEE": "0", "VB": f"vb{k}", "A_P": "a_p",
                                                  "A_N": "a_n", "Z_P": f"zp{k}", "Z_N": f"zn{k}"}))
        if k + 1 < n:
            L.append(f"RVB{k} vb{k} vb{k + 1} {r_seg:.4g}")
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for T in temps:
        C += [f"set temp = {T}", "op",
              f"wrdata op_{bench._t(T)}.txt " + " ".join(f"i(vm{k})" for k in range(n))]
    C += ["quit", ".endc", ".end"]
    return "\n".join(L + C) + "\n"


def measure(corners, temps, counts=COUNTS) -> list:
    bias, gate = sim.netlist(sim.BIAS), sim.netlist(GATE)
    width = cbuild.info(GATE)["width_um"]

    def run(cn):
        corner, n = cn
        wd = paths.BUILD / "sim" / "placement" / f"{corner}_{n}"
        ngspice.run(deck(corner, temps, n, bias, gate, width), wd, "row")
        return wd

    runs_ = [(c, n) for c in corners for n in counts]
    with runs.Pool(max_workers=len(runs_)) as ex:          # each run waits for a core slot
        wds = dict(zip(runs_, ex.map(run, runs_)))
    out = []
    for corner in corners:
        single = {}
        for n in counts:
            wd = wds[(corner, n)]
            for T in temps:
                d = ngspice.read_wrdata(wd / f"op_{bench._t(T)}.txt")
                cur = np.array([float(d[f"i(vm{k})"][0]) for k in range(n)])
                if n == 1:
                    single[T] = cur[0]
                ref = single[T]
                out.append({"corner": corner, "temp_C": T, "gates": n, "row_um": round(n * width, 1),
                            "tail_uA_min": round(cur.min() * 1e6, 1), "tail_uA_max": round(cur.max() * 1e6, 1),
                            "single_uA": round(ref * 1e6, 1),
                            "worst_dev": round(limits.worst_deviation(list(cur), ref), 4)})
    return out


def rule(rows) -> int:
    """Largest gate count whose worst tail deviation stays within bias.max_spread at every
    corner and temperature measured (limits.placement_rule)."""
    return limits.placement_rule(rows)
