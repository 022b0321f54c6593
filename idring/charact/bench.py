"""The logic bench: an extracted cell driven by a differential CML source, loaded by an
extracted copy of itself (fan-out of one), its VB from the extracted bias cell.

One ngspice session per corner; inside it, per temperature, the DC state of every input
combination (function, swing, tail current, DC Vce) and one transient that toggles each input
in a context where it controls the output (delays, rise/fall, transient Vce).

The DC states come from one DC sweep, not 2^n operating points: a sweep variable k walks the
combinations in Gray-code order (one input changes per unit of k), each input following k
piecewise-linearly, in DC_STEP steps, so every point starts from its neighbour's solution.
The states are read at integer k. For nor6 (64 states) this took 10 s where 64 separate
operating points, each from scratch with gmin stepping, took 40 s, and gave the same solution
(outputs within 1 uV, tail current within 10 nA).

The source: X_P = H - S*(1 - u_X), X_N = H - S*u_X, with u_X a unit ramp of SLEW_PS/0.8 (so
10-90 % takes SLEW_PS) and H, S the high level and swing the library's reference buffer
puts out at that corner and temperature (levels.py; ECL cells: the ECL buffer's).
"""
import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import design, tech
from ..cells import get
from . import extract, levels, ngspice

SETTLE_PS = 300.0
STEP_PS = 0.5
DC_STEP = 0.125               # of the Gray-code sweep variable: 8 points per input change


def gray(k: int) -> int:
    return k ^ (k >> 1)


def gray_bits(k: int, n: int) -> tuple:
    """The input combination at sweep point k, first input most significant (as itertools.product)."""
    g = gray(k)
    return tuple((g >> (n - 1 - j)) & 1 for j in range(n))
BENCH_TOP = 3.3


@dataclass
class Netlist:
    name: str
    path: Path
    sub: extract.Subckt


def load(name: str, path: Path) -> Netlist:
    return Netlist(name, Path(path), extract.parse(Path(path).read_text()))


def instance(inst: str, nl: Netlist, conn: dict) -> str:
    """X line for netlist `nl` with ports connected by name (conn: port -> node)."""
    missing = [p for p in nl.sub.ports if p not in conn]
    if missing:
        raise ValueError(f"{nl.name}: ports {missing} not connected")
    return f"{inst} {' '.join(conn[p] for p in nl.sub.ports)} {nl.sub.name}"


def device_nodes(nl: Netlist, inst: str, conn: dict) -> list:
    """[(device, C node, E node, model)] of every npn13G2 in instance `inst` of `nl`,
    as ngspice names in the bench (ports mapped through conn, internal nodes hierarchical)."""
    def node(n):
        if n in conn:
            return conn[n]
        return f"{inst}.{n}".lower()
    out = []
    for dev, nodes, model, _ in nl.sub.devices:
        if model == "npn13G2":
            out.append((f"{inst}.{dev}", node(nodes[0]), node(nodes[2]), model))
    return out


def true_output(spec) -> str:
    """The output whose edges the characterisation times: a gate's true rail, or the converter's Z."""
    return f"{spec.outputs[0]}_P" if spec.outputs else spec.cmos_outputs[0]


def sensitizing(table: dict, inputs: tuple, out: str = "Z_P") -> dict:
    """For each input, a context (values of all inputs with it at 0) in which toggling it
    toggles the output; inputs with no such context are absent (the cell ignores them)."""
    ctx = {}
    for i, x in enumerate(inputs):
        for bits, row in sorted(table.items()):
            if bits[i] == 0:
                flip = bits[:i] + (1,) + bits[i + 1:]
                if row[out] != table[flip][out]:
                    ctx[x] = bits
                    break
    return ctx


def _pwl(events: list) -> str:
    return ngspice.pwl(events)


def build_deck(name: str, corner: str, temps: list, dut: Netlist, bias: Netlist,
               table: dict, tag: str, swap_outputs: bool = False) -> tuple:
    spec = get(name)
    ins = spec.inputs
    vcc = tech.VCC
    ramp = design.SLEW_PS / 0.8
    # input programme: per input, settle, rise, settle, fall, in its sensitizing context
    ctx = sensitizing(table, ins)
    seg = []                 # (input toggled, context bits, t_rise, t_fall)
    t = 2 * SETTLE_PS         # the first context is set up at SETTLE_PS, after the operating point
    for x in ins:
        if x in ctx:
            seg.append((x, ctx[x], t, t + SETTLE_PS))
            t += 2 * SETTLE_PS + SETTLE_PS
    t_end = t
    events = {x: [(0.0, 0.0)] for x in ins}
    state = {x: 0 for x in ins}
    t0 = 0.0
    for x, bits, tr, tf in seg:
        # move to the context (all inputs that differ switch together, before the rise)
        for xi, b in zip(ins, bits):
            if state[xi] != b:
                tc = tr - SETTLE_PS
                events[xi] += [(tc, state[xi]), (tc + ramp, b)]
                state[xi] = b
        events[x] += [(tr, 0), (tr + ramp, 1), (tf, 1), (tf + ramp, 0)]
    for x in ins:
        events[x].append((t_end + 100.0, events[x][-1][1]))     # past the stop time (a PWL ending on it stalled)

    conn_dut = {"VCC": "vcc_dut", "VEE": "0", "VB": "vb"}
    conn_load = {"VCC": "vcc", "VEE": "0", "VB": "vb"}
    for x in ins:
        conn_dut[f"{x}_P"], conn_dut[f"{x}_N"] = f"{x.lower()}_p", f"{x.lower()}_n"
    for z in spec.outputs:
        conn_dut[f"{z}_P"], conn_dut[f"{z}_N"] = f"{z.lower()}_p", f"{z.lower()}_n"
        if swap_outputs:          # the cell used with its output rails exchanged (NAND2 from AND2)
            conn_dut[f"{z}_P"], conn_dut[f"{z}_N"] = conn_dut[f"{z}_N"], conn_dut[f"{z}_P"]
    # fan-out of one: the copy's first input pair is driven by the DUT's output, others held
    for k, x in enumerate(ins):
        if k == 0:
            conn_load[f"{x}_P"], conn_load[f"{x}_N"] = f"{spec.outputs[0].lower()}_p", f"{spec.outputs[0].lower()}_n"
        else:
            conn_load[f"{x}_P"], conn_load[f"{x}_N"] = f"{x.lower()}_p", f"{x.lower()}_n"
    for z in spec.outputs:
        conn_load[f"{z}_P"], conn_load[f"{z}_N"] = f"l{z.lower()}_p", f"l{z.lower()}_n"
    devs = device_nodes(dut, "xdut", conn_dut)
    bdevs = device_nodes(bias, "xbias", {"VCC": "vcc", "VEE": "0", "VB": "vb"})

    L = [f"* idring bench {name} corner {corner} ({tag})", ngspice.model_lines(corner).rstrip(),
         ngspice.OPTIONS,
         f".include {dut.path}"]
    if bias.path != dut.path:
        L.append(f".include {bias.path}")
    L += [f"VCC vcc 0 {vcc}", "VMD vcc vcc_dut 0",
          instance("xbias", bias, {"VCC": "vcc", "VEE": "0", "VB": "vb"}),
          instance("xdut", dut, conn_dut), instance("xload", dut, conn_load),
          ngspice.nodeset_vb()] + levels.source(corner, temps[0], spec.level)
    top = levels.HI                  # the sources swing between the library's own levels (levels.py)
    n_comb = 2 ** len(ins)
    L.append("VKK kk 0 dc 0")              # the DC sweep variable; 0 (all inputs low) in the transient
    for j, x in enumerate(ins):
        lx = x.lower()
        walk = ", ".join(f"{k}, {gray_bits(k, len(ins))[j]}" for k in range(n_comb))
        L.append(f"VU_{lx} u0_{lx} 0 dc 0 pwl({_pwl(events[x])})")
        L.append(f"BU_{lx} u_{lx} 0 V = v(u0_{lx}) + pwl(v(kk), {walk})")
        L.append(f"BP_{lx} {lx}_p 0 V = v({top}) - v(swr)*(1 - v(u_{lx}))")
        L.append(f"BN_{lx} {lx}_n 0 V = v({top}) - v(swr)*v(u_{lx})")
    nodes = sorted({n for _, c, e, _ in devs + bdevs for n in (c, e) if n != "0"})
    sig = [f"{x.lower()}_{p}" for x in ins for p in "pn"] + [f"{z.lower()}_{p}" for z in spec.outputs for p in "pn"]
    vecs = " ".join([f"v({n})" for n in dict.fromkeys(sig + nodes + ["vb"])] + ["i(vmd)"])
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    combos = list(itertools.product((0, 1), repeat=len(ins)))
    for T in temps:
        C += [f"set temp = {T}", *levels.alter(corner, T, spec.level), f"dc VKK 0 {n_comb - 1} {DC_STEP}", f"wrdata dc_{_t(T)}.txt v(kk) {vecs}",
              ngspice.tran(STEP_PS, t_end), f"wrdata tran_{_t(T)}.txt {vecs}", "destroy all"]
    C += ["quit", ".endc", ".end"]
    info = {"segments": seg, "combos": combos, "devices": devs, "bias_devices": bdevs, "t_end": t_end}
    return "\n".join(L + C) + "\n", info


def _t(T) -> str:
    return f"m{-T}" if T < 0 else f"{T}"


# ----------------------------------------------------------------------------------------
def crossings(t, y, level=0.0):
    """Times where y crosses `level` (linear interpolation), with direction (+1 up, -1 down)."""
    s = y - level
    pos = s >= 0                      # a sample exactly on the level counts as above it
    idx = np.nonzero(pos[:-1] != pos[1:])[0]
    out = []
    for i in idx:
        tc = t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i]) if s[i + 1] != s[i] else t[i]
        out.append((tc, 1 if s[i + 1] > s[i] else -1))
    return out


def transition_time(t, y, t_from, lo, hi, rising):
    """10-90 % time of y after t_from between levels lo and hi."""
    a, b = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)
    m = t >= t_from
    tt, yy = t[m], y[m]
    first, second = (a, b) if rising else (b, a)
    sense = 1 if rising else -1
    c1 = [c for c, d in crossings(tt, yy, first) if d == sense]
    if not c1:
        return float("nan")
    c2 = [c for c, d in crossings(tt, yy, second) if d == sense and c > c1[0]]
    return c2[0] - c1[0] if c2 else float("nan")


def least_swing(dvs) -> float:
    """The swing of a record: the least |differential output| over its states, the DC input
    states of a gate or the settled samples of a latch (a cell is only as good as its weakest
    state)."""
    dvs = [abs(float(v)) for v in dvs]
    if not dvs:
        raise ValueError("no DC state to take a swing from")
    return min(dvs)


def static_current(currents) -> tuple:
    """(mean, largest) of a supply's current over the DC input states: the mean is the cell's
    typical current, the largest what a power budget signs off (docs/spec.md liberty.leakage)."""
    currents = [float(i) for i in currents]
    if not currents:
        raise ValueError("no DC state to take a current from")
    return float(np.mean(currents)), max(currents)


def max_vce(devices: list, runs: list, labels: list):
    """(worst Vce, "device in run", {device: worst Vce}) over DC states and transients; no
    device or no run is an error, never a worst Vce of nothing."""
    if not devices or not runs or len(runs) != len(labels):
        raise ValueError(f"max_vce of {len(devices)} devices over {len(runs)} runs ({len(labels)} labels)")

    def v(src, n):
        return np.zeros_like(src["i(vmd)"]) if n == "0" else src[f"v({n})"]
    vmax, where, per_dev = -1.0, "", {}
    for dev, c, e, _ in devices:
        m, lab = max((float(np.max(v(d, c) - v(d, e))), l) for d, l in zip(runs, labels))
        per_dev[dev] = round(m, 4)
        if m > vmax:
            vmax, where = m, f"{dev} ({lab})"
    return vmax, where, per_dev


def edge_transition(t, y, t_in: float, settle: float):
    """10-90 % time of the output edge that follows an input crossing at t_in, between the
    levels settled before it (t_in - settle/3) and after it (t_in + 0.8 settle): local levels,
    so an undershoot elsewhere in the run cannot move the thresholds."""
    a = float(np.interp(t_in - settle / 3, t, y))
    b = float(np.interp(t_in + 0.8 * settle, t, y))
    rising = b > a
    return transition_time(t, y, t_in - settle / 3, min(a, b), max(a, b), rising)


def dc_states(path: Path, n_inputs: int, combos: list) -> list:
    """The Gray-code sweep's rows at integer k, as one record per combination in `combos`
    order, each {vector: array of one value} like a single operating point's."""
    d = ngspice.read_wrdata(path)
    k = d["v(kk)"]
    by_bits = {}
    for r in range(len(k)):
        if abs(k[r] - round(k[r])) < 1e-6:
            by_bits[gray_bits(int(round(k[r])), n_inputs)] = {n: v[r:r + 1] for n, v in d.items()}
    missing = [b for b in combos if b not in by_bits]
    if missing:
        raise ngspice.SimError(f"{path}: the DC sweep has no state for {missing[:4]}")
    return [by_bits[b] for b in combos]


def measure(name: str, corner: str, temps: list, workdir: Path, info: dict, table: dict) -> list:
    spec = get(name)
    ins, z = spec.inputs, spec.outputs[0].lower()
    recs = []
    for T in temps:
        dcs = dc_states(workdir / f"dc_{_t(T)}.txt", len(ins), info["combos"])
        tr = ngspice.read_wrdata(workdir / f"tran_{_t(T)}.txt")
        zp, zn = f"v({z}_p)", f"v({z}_n)"
        ok, diffs = True, []
        for bits, d in zip(info["combos"], dcs):
            dv = float(d[zp][0] - d[zn][0])
            diffs.append(dv)
            got = 1 if dv > 0 else 0
            want = table[bits][f"{spec.outputs[0]}_P"]
            ok &= (got == want)
        tail, tail_max = static_current(d["i(vmd)"][0] for d in dcs)   # VCC -> DUT
        labels = [f"DC {''.join(map(str, b))}" for b in info["combos"]] + ["transient"]
        vmax, where, per_dev = max_vce(info["devices"], dcs + [tr], labels)
        bmax, bwhere, _ = max_vce(info["bias_devices"], dcs + [tr], labels)
        # arcs
        t = tr["time"] * 1e12
        dz = tr[zp] - tr[zn]
        arcs = []
        for x, bits, trise, tfall in info["segments"]:
            dx = tr[f"v({x.lower()}_p)"] - tr[f"v({x.lower()}_n)"]
            ds = []
            edges = {}
            for tin_nom in (trise, tfall):
                cin = [c for c, _ in crossings(t, dx) if tin_nom - 1 <= c <= tin_nom + design.SLEW_PS * 2]
                if not cin:
                    continue
                cout = [(c, d) for c, d in crossings(t, dz) if c > cin[0]]
                if not cout:
                    continue
                ds.append(cout[0][0] - cin[0])
                edges[cout[0][1]] = cin[0]
            rise = edge_transition(t, tr[zp], edges[1], SETTLE_PS) if 1 in edges else float("nan")
            fall = edge_transition(t, tr[zp], edges[-1], SETTLE_PS) if -1 in edges else float("nan")
            arcs.append({"from": x, "to": spec.outputs[0], "delay_ps": round(float(np.mean(ds)), 2) if len(ds) == 2 else None,
                         "tpd_ps": [round(float(d), 2) for d in ds],
                         "rise_ps": round(float(rise), 2), "fall_ps": round(float(fall), 2),
                         "unate": "positive" if table[bits[:ins.index(x)] + (1,) + bits[ins.index(x) + 1:]][f"{spec.outputs[0]}_P"] == 1 else "negative"})
        swing = least_swing(diffs)
        recs.append({"cell": name, "corner": corner, "temp_C": T, "netlist": "pex",
                     "swing_mV": round(swing * 1e3, 1), "band_mV": design.band_mv(T),
                     "swing_VT": round(swing / design.vt(T), 2),
                     "tail_uA": round(tail * 1e6, 1), "tail_uA_max": round(tail_max * 1e6, 1), "arcs": arcs,
                     "max_vce_V": round(vmax, 4), "max_vce_device": where, "vce_V": per_dev,
                     "bias_max_vce_V": round(bmax, 4), "bias_max_vce_device": bwhere,
                     "vb_V": round(float(np.mean([d["v(vb)"][0] for d in dcs])), 4),
                     "source_mV": levels.used(workdir / f"bench_{_t(T)}.sp", T),
                     "function_ok": bool(ok)})
    return recs
