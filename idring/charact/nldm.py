"""NLDM characterisation: delay and output transition against input transition x output load.

One ngspice session per cell and corner (every temperature inside it). The deck holds one
extracted copy of the cell per grid point (3 input transitions x 3 loads), its inputs from
ideal sources of that transition between the library's own levels (levels.py), each output rail loaded by that capacitance; VB from one
extracted cml_bias. The input programme toggles each input where it controls the output
(combinational cells), or walks the latch and the divider through their clock edges; each
measured edge gives a delay (input crossing to output crossing) and an output transition.

Grid indices (design.NLDM_SLEWS_PS / NLDM_LOADS_FF) come from the measured ranges: the library's
own output transitions and input pin capacitances (reports/table.md shows both ranges and the
test suite checks that they stay inside the grid).
"""
from pathlib import Path

import numpy as np

from .. import design, paths, tech
from ..cells import get
from ..views import verilog
from . import bench, levels, ngspice, sim

SETTLE_PS = 150.0            # CML settles in well under 100 ps; the levels are read at 0.8 of this
STEP_PS = 1.0              # max step; the error control still resolves each edge (re-simulation check: 10 %)
# The converter's CMOS output takes 0.5-1.1 ns into 120 fF (window 0.8 x settle = 1.6 ns): its own
# spacing and step, or no output edge falls inside the window and the cell gets no arcs.
# Its step as the converter bench's (cmosbench.STEP_PS): against 2 ps at typ 27 C every
# cell_rise/fall within 0.2 ps of 540-845, transitions within 0.8 ps, in a quarter of the run time.
SETTLE_CMOS_PS = 2000.0
STEP_CMOS_PS = 10.0


def timing(spec):
    """(settle, print step) in ps for the cell's NLDM run."""
    return (SETTLE_CMOS_PS, STEP_CMOS_PS) if spec.cmos_outputs else (SETTLE_PS, STEP_PS)
VDD = 1.2


def grid(spec, point=None):
    """(input transitions, loads): the library grid, or the one point (slew ps, load fF) of a
    single-point re-simulation (passed down, never a global: the table and a re-simulation of
    the same cell may run at the same time)."""
    if point:
        return [point[0]], [point[1]]
    slews = design.NLDM_SLEWS_PS
    loads = design.NLDM_LOADS_CMOS_FF if spec.cmos_outputs else design.NLDM_LOADS_FF
    return slews, loads


def programme(spec, table):
    """[(input, value, measured)] steps, SETTLE_PS apart: the input edges to apply and whether
    the output edge that follows is measured."""
    steps = []
    if spec.sequential == "latch":
        # Q follows D while CK is high; D -> Q when transparent, CK -> Q when D moved while closed
        seq = [("D", 0, 0), ("CK", 1, 0), ("CK", 0, 0), ("D", 1, 0), ("CK", 1, 1), ("D", 0, 1), ("D", 1, 1),
               ("CK", 0, 0), ("D", 0, 0), ("CK", 1, 1), ("CK", 0, 0)]
        return [(x, v, bool(m)) for x, v, m in seq]
    if spec.sequential == "div2":
        out = []
        for k in range(6):
            out += [("CK", 1, k >= 2), ("CK", 0, False)]     # the first edges bring it into step
        return out
    ctx = bench.sensitizing(table, spec.inputs, out=_true_out(spec))
    state = {x: 0 for x in spec.inputs}
    for x in spec.inputs:
        if x not in ctx:
            continue
        for xi, b in zip(spec.inputs, ctx[x]):
            if state[xi] != b:
                steps.append((xi, b, False))
                state[xi] = b
        steps += [(x, 1, True), (x, 0, True)]
    return steps


def _true_out(spec):
    return f"{spec.outputs[0]}_P" if spec.outputs else spec.cmos_outputs[0]



def deck(name, corner, temps, dut, bias, table, point=None):
    spec = get(name)
    slews, loads = grid(spec, point)
    prog = programme(spec, table)
    settle, step = timing(spec)
    t_end = settle * (len(prog) + 2)
    L = [f"* idring NLDM {name} corner {corner}",
         ngspice.model_lines(corner, mos=bool(spec.cmos_outputs)).rstrip(), ngspice.OPTIONS,
         f".include {dut.path}", f".include {bias.path}", f"VCC vcc 0 {tech.VCC}",
         bench.instance("xbias", bias, {"VCC": "vcc", "VEE": "0", "VB": "vb"}), ngspice.nodeset_vb(),
         *levels.source(corner, temps[0], spec.level)]
    if "VDD" in spec.supplies:        # (a source on a node nothing else uses stalled the solver)
        L.append(f"VDD vdd 0 {VDD}")
    top = levels.HI                   # sources between the library's own levels (levels.py)
    edges = []                                       # (time of the input's mid-point, input, measured)
    for i, s in enumerate(slews):
        ramp = s / 0.8
        for x in spec.inputs:
            ev, val = [(0.0, 0)], 0
            for k, (xi, v, meas) in enumerate(prog):
                tm = settle * (k + 1)
                if xi == x and v != val:
                    ev += [(tm - ramp / 2, val), (tm + ramp / 2, v)]
                    val = v
                    if i == 0:
                        edges.append((tm, x, meas, v))
            ev.append((t_end + 100.0, val))           # past the stop time: a PWL ending on it stalled the solver
            lx = f"{x.lower()}{i}"
            L.append(f"VU_{lx} u_{lx} 0 dc 0 pwl({ngspice.pwl(ev)})")
            L.append(f"BP_{lx} {lx}_p 0 V = v({top}) - v(swr)*(1 - v(u_{lx}))")
            L.append(f"BN_{lx} {lx}_n 0 V = v({top}) - v(swr)*v(u_{lx})")
    outs = [f"{z}_{p}" for z in spec.outputs for p in "PN"] + list(spec.cmos_outputs)
    for i in range(len(slews)):
        for j, c in enumerate(loads):
            conn = {"VCC": "vcc", "VEE": "0", "VB": "vb", "VDD": "vdd"}
            for x in spec.inputs:
                conn[f"{x}_P"], conn[f"{x}_N"] = f"{x.lower()}{i}_p", f"{x.lower()}{i}_n"
            for o in outs:
                conn[o] = f"{o.lower()}_{i}{j}"
                L.append(f"CL_{o.lower()}_{i}{j} {o.lower()}_{i}{j} 0 {c * 1e-15:.4g}")
            L.append(bench.instance(f"xd{i}{j}", dut, {k: v for k, v in conn.items() if k in dut.sub.ports}))
    vecs = [f"v({x.lower()}{i}_p) v({x.lower()}{i}_n)" for i in range(len(slews)) for x in spec.inputs]
    vecs += [f"v({o.lower()}_{i}{j})" for i in range(len(slews)) for j in range(len(loads)) for o in outs]
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for T in temps:
        C += [f"set temp = {T}", *levels.alter(corner, T, spec.level), ngspice.tran(step, t_end), f"wrdata nldm_{bench._t(T)}.txt {' '.join(vecs)}",
              "destroy all"]
    C += ["quit", ".endc", ".end"]
    return "\n".join(L + C) + "\n", {"edges": edges, "outs": outs}


def measure(name, temps, wd, info, point=None):
    spec = get(name)
    slews, loads = grid(spec, point)
    settle, _ = timing(spec)
    out = {}
    for T in temps:
        d = ngspice.read_wrdata(wd / f"nldm_{bench._t(T)}.txt")
        t = d["time"] * 1e12
        arcs = {}
        for i in range(len(slews)):
            for j in range(len(loads)):
                if spec.cmos_outputs:
                    zo = d[f"v({spec.cmos_outputs[0].lower()}_{i}{j})"]
                    dz, level, lo, hi = zo, VDD / 2, 0.0, VDD
                else:
                    zp = d[f"v({spec.outputs[0].lower()}_p_{i}{j})"]
                    zn = d[f"v({spec.outputs[0].lower()}_n_{i}{j})"]
                    zo, dz, level = zp, zp - zn, 0.0
                    settled = t > settle / 2
                    lo, hi = float(np.min(zp[settled])), float(np.max(zp[settled]))
                outx = bench.crossings(t, dz, level)
                for tm, x, meas, v in info["edges"]:
                    if not meas:
                        continue
                    dx = d[f"v({x.lower()}{i}_p)"] - d[f"v({x.lower()}{i}_n)"]
                    cin = [c for c, s in bench.crossings(t, dx) if abs(c - tm) < slews[i]]
                    if not cin:
                        continue
                    nxt = [(c, s) for c, s in outx if cin[0] < c < cin[0] + settle * 0.8]
                    if not nxt:
                        continue
                    c, s = nxt[0]
                    rising = s > 0
                    tr = bench.edge_transition(t, zo, cin[0], settle)
                    sense = "positive" if (v == 1) == rising else "negative"
                    key = (x, sense)
                    a = arcs.setdefault(key, {"cell_rise": {}, "cell_fall": {}, "rise_transition": {},
                                              "fall_transition": {}})
                    kd, kt = ("cell_rise", "rise_transition") if rising else ("cell_fall", "fall_transition")
                    a[kd].setdefault((i, j), []).append(c - cin[0])
                    a[kt].setdefault((i, j), []).append(tr)
        tabs = []
        for (x, sense), a in sorted(arcs.items()):
            entry = {"from": x, "to": (spec.outputs[0] if spec.outputs else spec.cmos_outputs[0]), "sense": sense,
                     "index_1": list(slews), "index_2": list(loads)}
            for k, v in a.items():
                entry[k] = [[round(float(np.mean(v[(i, j)])), 3) if (i, j) in v else None for j in range(len(loads))]
                            for i in range(len(slews))]
            tabs.append(entry)
        out[T] = tabs
    return out


def characterise(name, corners, temps, tag="nldm", point=None):
    """{corner: {temp: [arc tables]}} for a cell; with point = (slew ps, load fF) only that one
    grid point is simulated."""
    spec = get(name)
    dut, bias = sim.netlist(name), sim.netlist(sim.BIAS)
    table = verilog.truth_table(name) if spec.inputs and not spec.sequential else {}

    def one(corner, T):
        wd = paths.BUILD / "sim" / name / f"{tag}_{corner}"
        dk, info = deck(name, corner, [T], dut, bias, table, point)
        if spec.cmos_outputs:
            ngspice.run(dk, wd, f"nldm_{bench._t(T)}", tries=ngspice.converter_attempts(dk, klu=True))
        else:
            ngspice.run(ngspice.klu_deck(dk), wd, f"nldm_{bench._t(T)}")
        return corner, T, measure(name, [T], wd, info, point)[T]

    out = {}
    for corner, T, tabs in sim.per_condition(one, corners, temps):
        out.setdefault(corner, {})[T] = tabs
    return out
