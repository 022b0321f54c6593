"""NLDM characterisation: delay and output transition against input transition x output load.

One ngspice session per cell and corner (every temperature inside it). The deck holds one
extracted copy of the cell per grid point (3 input transitions x 3 loads), its inputs from
ideal sources of that transition between the library's own levels (levels.py), each output rail loaded by that capacitance; VB from one
extracted cml_bias. The input programme toggles each input where it controls the output
(combinational cells), or walks the latch and the divider through their clock edges; each
measured edge gives a delay (input crossing to output crossing) and the transition of each
output rail on its own (the complementary rail's edge goes the other way, through its own load
resistor or follower: a CML rail rises through its load resistor and falls with the tail current,
so Z_N's rise is not Z_P's, and the complementary pin gets its own transitions, never the true
rail's exchanged).

Input pin capacitance (large-signal): each input rail is driven through a zero-volt source whose
current the run records; over each measured edge (the pin in a context where it controls the
output) the charge into the rail, from settled state to settled state with the rail's DC (base)
current before and after the edge taken out, over the rail's own voltage step, shared by the
copies the row drives (charge_capacitance). A driver's NLDM table was measured into linear
capacitors: a pin that takes charge Q over a swing V loads its driver as a capacitor Q/V does,
which is what a timing tool sums on a net (the small-signal 1 GHz figure of pincap.py is lower:
it leaves out the base-emitter charge the switching pair moves). The Liberty carries the largest
over the edges and the input transitions. The charge is taken over the CML input stage's own
settling (SETTLE_PS) on every cell: over the converter's 3 ns spacing, the DC base current taken
out at the window's ends, read at its run's 10 ps step, left up to 0.15 fF in (2.45 fF where the
same run over 150 ps gave 2.29-2.32, and an independent bench at a 2 ps step 2.33).

Grid indices (design.NLDM_SLEWS_PS / NLDM_LOADS_FF) come from the measured ranges: the library's
own output transitions and input pin capacitances (reports/table.md shows both ranges and the
test suite checks that they stay inside the grid).
"""
from pathlib import Path

import numpy as np

from .. import design, paths, tech
from ..cells import get
from ..views import verilog
from . import bench, levels, ngspice, pincap, sim

SETTLE_PS = 150.0            # CML settles in well under 100 ps; the levels are read at 0.8 of this
STEP_PS = 1.0              # max step; the error control still resolves each edge (independent bench: docs/spec.md 6.2)
# The converter's CMOS output takes 0.5-1.1 ns into 120 fF (window 0.8 x settle = 2.4 ns): its own
# spacing and step, or no output edge falls inside the window and the cell gets no arcs.
# Its step as the converter bench's (cmosbench.STEP_PS): against 2 ps at typ 27 C every
# cell_rise/fall within 0.2 ps of 540-845, transitions within 0.8 ps, in a quarter of the run time.
# 3 ns between edges: with 2 ns the slow 125 C output was still rising (1.02 of 1.2 V) where the
# next edge's start level is read (a third of the spacing before it), so its fall came out 9 %
# fast (273.9 ps against an independent bench's 300.2, tests/indep); it settles 1.75 ns after
# its input edge at the largest load.
SETTLE_CMOS_PS = 3000.0
STEP_CMOS_PS = 10.0


def timing(spec):
    """(settle, print step) in ps for the cell's NLDM run."""
    return (SETTLE_CMOS_PS, STEP_CMOS_PS) if spec.cmos_outputs else (SETTLE_PS, STEP_PS)
VDD = 1.2


def grid(spec):
    """(input transitions, loads) of the library grid."""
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
    ctx = bench.sensitizing(table, spec.inputs, out=bench.true_output(spec))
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





def deck(name, corner, temps, dut, bias, table):
    spec = get(name)
    slews, loads = grid(spec)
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
            L.append(f"BP_{lx} {lx}_ps 0 V = v({top}) - v(swr)*(1 - v(u_{lx}))")
            L.append(f"BN_{lx} {lx}_ns 0 V = v({top}) - v(swr)*v(u_{lx})")
            # each rail's current into the copies of its row (the pin's charge, charge_capacitance)
            L += [f"VQP_{lx} {lx}_ps {lx}_p 0", f"VQN_{lx} {lx}_ns {lx}_n 0"]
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
    vecs = [f"v({x.lower()}{i}_p) v({x.lower()}{i}_n) i(vqp_{x.lower()}{i}) i(vqn_{x.lower()}{i})"
            for i in range(len(slews)) for x in spec.inputs]
    vecs += [f"v({o.lower()}_{i}{j})" for i in range(len(slews)) for j in range(len(loads)) for o in outs]
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for T in temps:
        C += [f"set temp = {T}", *levels.alter(corner, T, spec.level), ngspice.tran(step, t_end), f"wrdata nldm_{bench._t(T)}.txt {' '.join(vecs)}",
              "destroy all"]
    C += ["quit", ".endc", ".end"]
    return "\n".join(L + C) + "\n", {"edges": edges, "outs": outs}


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")   # of the true rail
N_TABLES = ("n_rise_transition", "n_fall_transition")    # the complementary rail's own edges


def charge_capacitance(t, i, v, t_mid: float, settle: float, copies: int) -> float:
    """fF per copy: the charge a rail takes over one input edge (mid-point t_mid; t in ps, i in
    A), from t_mid - settle/3 to t_mid + 0.8 settle, less the DC current it carried settled
    before the edge (up to t_mid) and after it (from t_mid), over the rail's own step in that
    window, shared by the `copies` cells the source drives."""
    t0, t1 = t_mid - settle / 3, t_mid + 0.8 * settle
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    ii = np.interp(tt, t, i)
    q = float(np.trapezoid(ii, tt)) - ii[0] * (t_mid - t0) - ii[-1] * (t1 - t_mid)   # A ps
    dv = abs(float(np.interp(t1, t, v) - np.interp(t0, t, v)))
    if not dv > 0:
        raise ngspice.SimError(f"the rail did not move over the edge at {t_mid:.1f} ps: no capacitance")
    return abs(q) * 1e-12 / dv / copies * 1e15


def _edge_record(arcs, key, ij, delay, rising, tr_p, tr_n):
    """File one measured output edge under its arc: the delay and the true rail's transition by
    the edge's direction, the complementary rail's by its own (the opposite one)."""
    a = arcs.setdefault(key, {k: {} for k in TABLES + N_TABLES})
    kd, kt, kn = (("cell_rise", "rise_transition", "n_fall_transition") if rising else
                  ("cell_fall", "fall_transition", "n_rise_transition"))
    a[kd].setdefault(ij, []).append(delay)
    a[kt].setdefault(ij, []).append(tr_p)
    if tr_n is not None:
        a[kn].setdefault(ij, []).append(tr_n)


def measure(name, temps, wd, info):
    """{T: {"arcs": [arc tables], "pins_fF": {rail: large-signal fF}}}."""
    spec = get(name)
    slews, loads = grid(spec)
    settle, _ = timing(spec)
    out = {}
    for T in temps:
        d = ngspice.read_wrdata(wd / f"nldm_{bench._t(T)}.txt")
        t = d["time"] * 1e12
        arcs, keys, caps = {}, [], []
        for i in range(len(slews)):
            for k, (tm, x, meas, v) in enumerate(info["edges"]):
                if meas:              # the pin in a context where it controls the output
                    for pol in "PN":        # over the CML input's own settling (SETTLE_PS): module doc
                        keys.append((x, pol, (i, k)))
                        caps.append(charge_capacitance(t, d[f"i(vq{pol.lower()}_{x.lower()}{i})"],
                                                       d[f"v({x.lower()}{i}_{pol.lower()})"], tm, SETTLE_PS, len(loads)))
            for j in range(len(loads)):
                if spec.cmos_outputs:
                    zo = d[f"v({spec.cmos_outputs[0].lower()}_{i}{j})"]
                    zc, dz, level = None, zo, VDD / 2
                else:
                    zo = d[f"v({spec.outputs[0].lower()}_p_{i}{j})"]
                    zc = d[f"v({spec.outputs[0].lower()}_n_{i}{j})"]
                    dz, level = zo - zc, 0.0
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
                    tr_n = None if zc is None else bench.edge_transition(t, zc, cin[0], settle)
                    sense = "positive" if (v == 1) == rising else "negative"
                    _edge_record(arcs, (x, sense), (i, j), c - cin[0], rising,
                                 bench.edge_transition(t, zo, cin[0], settle), tr_n)
        tabs = []
        for (x, sense), a in sorted(arcs.items()):
            entry = {"from": x, "to": (spec.outputs[0] if spec.outputs else spec.cmos_outputs[0]), "sense": sense,
                     "index_1": list(slews), "index_2": list(loads)}
            for k, v in a.items():
                if v:
                    entry[k] = [[round(float(np.mean(v[(i, j)])), 3) if (i, j) in v else None for j in range(len(loads))]
                                for i in range(len(slews))]
            tabs.append(entry)
        largest = pincap.largest_per_rail(keys, caps)         # over the edges and the input transitions
        out[T] = {"arcs": tabs, "pins_fF": {k: round(float(c), 3) for k, c in sorted(largest.items())}}
    return out


def characterise(name, corners, temps, tag="nldm"):
    """{corner: {temp: {"arcs": [arc tables], "pins_fF": {rail: large-signal fF}}}} for a cell."""
    spec = get(name)
    dut, bias = sim.netlist(name), sim.netlist(sim.BIAS)
    table = verilog.truth_table(name) if spec.inputs and not spec.sequential else {}

    def one(corner, T):
        wd = paths.BUILD / "sim" / name / f"{tag}_{corner}"
        dk, info = deck(name, corner, [T], dut, bias, table)
        if spec.cmos_outputs:
            ngspice.run(dk, wd, f"nldm_{bench._t(T)}", tries=ngspice.converter_attempts(dk, klu=True))
        else:
            ngspice.run(ngspice.klu_deck(dk), wd, f"nldm_{bench._t(T)}")
        return corner, T, measure(name, [T], wd, info)[T]

    out = {}
    for corner, T, res in sim.per_condition(one, corners, temps):
        out.setdefault(corner, {})[T] = res
    return out
