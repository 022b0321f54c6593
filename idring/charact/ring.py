"""The extracted ring oscillator: N stages of a buffer, one pair crossed for the odd
inversion, VB from the extracted bias cell, started by an initial condition.

Its frequency is compared with 1/(2*N*td), td the bench delay of the same cell (FO1 at the
library slew): every ring stage drives exactly one copy of itself, as in the bench.
"""
import json
from pathlib import Path

import numpy as np

from .. import paths, spec
from . import bench, ngspice, sim

STAGES = spec.get("ring.stages")
T_STOP_PS = 4000.0
STEP_PS = 0.1
# Margin stated before the first run (docs/spec.md 4.5): the bench drives each cell with a
# symmetric 9 ps source, while in the ring a stage sees its neighbour's own asymmetric edges.
MARGIN = spec.get("ring.margin")


def deck(cell: str, corner: str, temp: float, dut: bench.Netlist, bias: bench.Netlist, n: int) -> str:
    L = [f"* idring ring oscillator, {n} x {cell}, corner {corner}, {temp} C",
         ngspice.model_lines(corner).rstrip(), ngspice.OPTIONS, f".include {dut.path}", f".include {bias.path}",
         ngspice.nodeset_vb(), "VCC vcc 0 3.3", bench.instance("xbias", bias, {"VCC": "vcc", "VEE": "0", "VB": "vb"})]
    for k in range(n):
        a, z = f"s{k}", f"s{(k + 1) % n}"
        zp, zn = (f"{z}_p", f"{z}_n") if k < n - 1 else (f"{z}_n", f"{z}_p")   # the crossed pair
        L.append(bench.instance(f"xs{k}", dut, {"VCC": "vcc", "VEE": "0", "VB": "vb",
                                                 "A_P": f"{a}_p", "A_N": f"{a}_n", "Z_P": zp, "Z_N": zn}))
    L += [".ic v(s0_p)=3.3 v(s0_n)=3.05",
          ".control", f"set temp = {temp}", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          ngspice.tran(STEP_PS, T_STOP_PS), "wrdata ring.txt v(s0_p) v(s0_n) v(s1_p) v(s1_n)",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def record_path(cell: str, corner: str, temp: float, n: int = STAGES, build: Path = None) -> Path:
    """Where compare() keeps its record (the list of figures not yet met reads it)."""
    return Path(build or paths.BUILD) / "sim" / "ring" / f"{cell}_{n}_{corner}_{temp:g}.json"


def oscillate(cell: str = "cml_buf_x1", corner: str = "typ", temp: float = 27.0, n: int = STAGES) -> dict:
    dut, bias = sim.netlist(cell), sim.netlist(sim.BIAS)
    wd = paths.BUILD / "sim" / "ring" / f"{cell}_{n}_{corner}_{temp:g}"
    ngspice.run(deck(cell, corner, temp, dut, bias, n), wd, "ring")
    d = ngspice.read_wrdata(wd / "ring.txt")
    t = d["time"] * 1e12
    dv = d["v(s0_p)"] - d["v(s0_n)"]
    late = t > T_STOP_PS / 2                      # after start-up
    ups = [c for c, s in bench.crossings(t[late], dv[late]) if s > 0]
    if len(ups) < 5:
        return {"cell": cell, "stages": n, "corner": corner, "temp_C": temp, "oscillates": False,
                "freq_GHz": 0.0, "amplitude_mV": round(float(np.ptp(dv[late])) * 500, 1)}
    period = float(np.mean(np.diff(ups)))
    amp = float(np.ptp(d["v(s0_p)"][late])) * 1e3
    return {"cell": cell, "stages": n, "corner": corner, "temp_C": temp, "oscillates": True,
            "freq_GHz": round(1e3 / period, 3), "period_ps": round(period, 2),
            "amplitude_mV": round(amp, 1), "wave": str(wd / "ring.txt")}


def compare(cell: str = "cml_buf_x1", corner: str = "typ", temp: float = 27.0, n: int = STAGES) -> dict:
    ring = oscillate(cell, corner, temp, n)
    rec = sim.simulate(cell, [corner], [temp], tag="ringref")[0]
    td = rec["arcs"][0]["delay_ps"]
    expect = 1e3 / (2 * n * td)
    ring.update({"bench_delay_ps": td, "expected_GHz": round(expect, 3),
                 "error": round(ring["freq_GHz"] / expect - 1, 4) if ring["oscillates"] else None,
                 "margin": MARGIN})
    paths.write_text(record_path(cell, corner, temp, n), json.dumps(ring, indent=1))
    return ring
