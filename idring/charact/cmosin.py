"""The CMOS-to-CML bench: cmos2cml_x1 (a 1.2 V CMOS input A to a CML pair Z_P/Z_N), the mirror
of cmosbench.py's converter.

FO1 bench, one ngspice session per corner and temperature: the extracted cell, A from an ideal
source between 0 and VDD with conditions.input_slew_cmos (10-90 %), VDD = 1.2 V on its own
source, VB from the extracted cml_bias, Z_P/Z_N loaded by the input of one extracted
cml_buf_x1 (the CML side's fan-out of one, as every CML cell's bench loads it with a copy).
- a DC sweep of A from 0 to VDD in SWEEP_STEP_V: its two ends are the DC states (function
  against the Verilog model, swing, levels, supply currents, Vce); VIL is the highest A at which
  Z_P - Z_N is at or below minus the swing band's low edge (4.1), VIH the lowest at which it is
  at or above plus that edge, each the linear interpolation between the two sweep points around
  the crossing (judged against cmos_in.vil / cmos_in.vih x VDD, limits.cmos_in);
- the small-signal input capacitance of A at 1 GHz in each DC state (the datasheet's
  second figure, as pincap.py measures a CML pin);
- one transient: A rises, then falls, SPACING_PS apart; the delay of each output edge is from
  A's VDD/2 crossing to the differential crossing of Z_P - Z_N, and each output rail's own
  10-90 % transition between its settled levels (bench.edge_transition).

NLDM (nldm_grid): index_1 = conditions.nldm_slews_cmos (A's transition), index_2 =
conditions.nldm_loads (per output rail), one copy of the cell per grid point, A of each
transition through a zero-volt source whose current gives A's large-signal capacitance (the
charge an edge moves over VDD, shared by the copies it drives: nldm.charge_capacitance), which the
Liberty carries, as nldm.py does for a CML pin. Each copy has a cml_bias of its own, as one cell
has in the FO1 bench and the independent bench: the pair's bases are not a complementary CML
pair but two nodes pulled down by nmos and up by resistors, so their common level moves while
they cross, and with the nine copies on one bias cell those moves, all at once, reached every
tail through VB (typ 27 C, 60 ps, 3 fF: Z_N's rise_transition 28.6 ps on one shared bias cell
against 27.8 ps on a bias cell each, 3 %; the delays within 0.05 %).
"""
import re

import numpy as np

from .. import design, paths, tech
from ..cells import get
from . import bench, levels, ngspice, nldm, sim

VDD = tech.VDD
SLEW_PS = design.SLEW_CMOS_PS           # docs/spec.md 4.8
NLDM_SLEWS_PS = design.NLDM_SLEWS_CMOS_PS
LOAD_CELL = levels.REFERENCE[1]       # cml_buf_x1: FO1 of the CML side, and the levels' reference
SWEEP_STEP_V = 0.005                  # of A in the DC sweep: VIL/VIH interpolated between points
SPACING_PS = 800.0                    # between A's edges: a rail's slower edge (a base rising through its pull-up) takes up to 120 ps
STEP_PS = bench.STEP_PS               # the logic bench's print/max step
# NLDM: edges SETTLE_NLDM_PS apart. The slowest input ramp (200 ps 10-90 %, 250 ps end to end)
# must lie inside the window the levels and the charge are read over (mid-point - settle/3 to
# + 0.8 settle) and end before the next edge: 800 ps gives 267 ps before and 640 ps after.
SETTLE_NLDM_PS = 800.0
STEP_NLDM_PS = nldm.STEP_PS
F_AC = 1e9


def input_pin(spec_) -> str:
    if len(spec_.cmos_inputs) != 1 or len(spec_.outputs) != 1:
        raise ValueError(f"{spec_.name}: the CMOS-input bench takes one CMOS input and one CML output")
    return spec_.cmos_inputs[0]


def threshold_crossings(a, dz, edge_v: float) -> tuple:
    """(VIL, VIH) in V from a DC sweep (A in any order, dz = Z_P - Z_N): VIL the highest A with
    dz <= -edge_v, VIH the lowest A with dz >= +edge_v, each interpolated to the crossing between
    that sweep point and its neighbour. None where no point satisfies it (the input never reads
    that way); a VIL at the sweep's top end is that end (it never leaves low)."""
    a, dz = np.asarray(a, float), np.asarray(dz, float)
    if len(a) < 2 or len(a) != len(dz):
        raise ValueError(f"a DC sweep of {len(a)} points of A and {len(dz)} of the output")
    k = np.argsort(a, kind="stable")
    a, dz = a[k], dz[k]
    if np.any(np.diff(a) <= 0):
        raise ValueError("a DC sweep with a value of A twice")
    low = np.nonzero(dz <= -edge_v)[0]
    high = np.nonzero(dz >= edge_v)[0]
    def between(i, j, level):        # A where the line from point i to point j crosses `level`
        return float(a[i] + (level - dz[i]) * (a[j] - a[i]) / (dz[j] - dz[i]))
    vil = vih = None
    if len(low):
        i = int(low[-1])
        vil = float(a[i]) if i == len(a) - 1 else between(i, i + 1, -edge_v)
    if len(high):
        i = int(high[0])
        vih = float(a[i]) if i == 0 else between(i - 1, i, edge_v)
    return vil, vih


def _edges():
    """[(mid-point ps, value)] of A's two FO1 edges, and the stop time."""
    t1 = SPACING_PS / 2
    return [(t1, 1), (t1 + SPACING_PS, 0)], t1 + 2 * SPACING_PS


def _pwl(edges, slew_ps, t_end):
    ramp = slew_ps / 0.8
    ev, val = [(0.0, 0.0)], 0.0
    for tm, v in edges:
        ev += [(tm - ramp / 2, val * VDD), (tm + ramp / 2, v * VDD)]
        val = v
    ev.append((t_end + 100.0, val * VDD))        # past the stop time (a PWL ending on it stalled)
    return ngspice.pwl(ev)


def _lv_nodes(dut, conn) -> list:
    """Bench names of every node a 1.2 V MOS device of the cell touches (its stress)."""
    out = set()
    for _, nodes, model, _ in dut.sub.devices:
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            for n in nodes[:4]:
                m = conn.get(n, f"xdut.{n}".lower())
                if m != "0":
                    out.add(m)
    return sorted(out)


def deck(name, corner, temps, dut, bias, buf):
    sp = get(name)
    a = input_pin(sp)
    z = sp.outputs[0]
    conn = {a: "a", f"{z}_P": "z_p", f"{z}_N": "z_n", "VB": "vb", "VCC": "vcc_dut", "VEE": "0", "VDD": "vdd"}
    edges, t_end = _edges()
    L = [f"* idring cmos2cml bench {name}, corner {corner}", ngspice.model_lines(corner, mos=True).rstrip(),
         ngspice.OPTIONS, f".include {dut.path}", f".include {bias.path}", f".include {buf.path}",
         f"VCC vcc 0 {tech.VCC}", "VMD vcc vcc_dut 0", f"VDD vdd 0 {VDD}",
         bench.instance("xbias", bias, {"VCC": "vcc", "VEE": "0", "VB": "vb"}),
         bench.instance("xdut", dut, conn),
         # fan-out of one on the CML side: the input of one cml_buf_x1
         bench.instance("xload", buf, {"A_P": "z_p", "A_N": "z_n", "Z_P": "lz_p", "Z_N": "lz_n",
                                       "VCC": "vcc", "VEE": "0", "VB": "vb"}),
         ngspice.nodeset_vb(),
         f"VA a_s 0 dc 0 ac 0 pwl({_pwl(edges, SLEW_PS, t_end)})", "VQA a_s a 0"]
    devs = bench.device_nodes(dut, "xdut", conn)
    bdevs = bench.device_nodes(bias, "xbias", {"VCC": "vcc", "VEE": "0", "VB": "vb"})
    lv = _lv_nodes(dut, conn)
    nodes = sorted({x for _, c, e, _ in devs + bdevs for x in (c, e) if x != "0"})
    vecs = " ".join(f"v({x})" for x in dict.fromkeys(["a", "z_p", "z_n", "vb"] + nodes + lv)) + " i(vmd) i(vdd)"
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for T in temps:
        t = bench._t(T)
        C += [f"set temp = {T}", f"dc VA 0 {VDD} {SWEEP_STEP_V}", f"wrdata dc_{t}.txt {vecs}", "destroy all"]
        for k in (0, 1):        # A's small-signal capacitance in each DC state
            C += [f"alter VA dc = {k * VDD}", "alter VA acmag = 1", f"ac lin 1 {F_AC:g} {F_AC:g}",
                  f"let c_{k}_{t} = imag(vqa#branch)/(2*pi*{F_AC:g})", f"print c_{k}_{t}", "alter VA acmag = 0",
                  "destroy all"]
        C += ["alter VA dc = 0", ngspice.tran(STEP_PS, t_end), f"wrdata tran_{t}.txt {vecs}", "destroy all"]
    C += ["quit", ".endc", ".end"]
    return "\n".join(L + C) + "\n", {"devices": devs, "bias_devices": bdevs, "edges": edges, "lv": lv}


def small_signal_fF(log: str, T) -> list:
    """A's small-signal capacitance (fF) in the two DC states, from the run's printed lines."""
    t = bench._t(T)
    out = []
    for k in (0, 1):
        m = re.findall(rf"^c_{k}_{re.escape(t)} = (\S+)", log, re.M)
        if len(m) != 1:
            raise ngspice.SimError(f"{len(m)} small-signal capacitances of A in state {k} at {T} C")
        out.append(abs(float(m[0])) * 1e15)
    return out


def dc_ends(d: dict) -> list:
    """The sweep's two DC states, A = 0 and A = VDD, each {vector: array of one value} (as an
    operating point's); a sweep that does not reach both ends is an error."""
    a = d["v(a)"]
    out = []
    for want in (0.0, VDD):
        k = np.nonzero(np.abs(a - want) < 1e-6)[0]
        if not len(k):
            raise ngspice.SimError(f"the DC sweep of A has no point at {want} V")
        out.append({n: v[k[0]:k[0] + 1] for n, v in d.items()})
    return out


def reference_levels(corner, T) -> dict:
    """cml_buf_x1's DC levels at this condition (levels.measure), the fields levelmatch reads."""
    rec = levels.measure(corner, T, 1)
    return {k: rec[k] for k in ("corner", "temp_C", "reference", "high_V", "low_V")}


def levels_check(records: list) -> list:
    """Each DC state's high and low rail of every record within levels.match of its family
    buffer's at the record's condition (levelmatch.judge); CannotJudge on a record without them."""
    from ..verdict import field, need
    from . import levelmatch, limits
    need(isinstance(records, (list, tuple)) and len(records) > 0, "levels match: no records")
    bad = []
    for r in records:
        need(isinstance(r, dict), f"levels match: a record is {r!r:.60}")
        where = limits.where_of(r)
        states, ref = field(r, "levels_by_state", where), field(r, "reference", where)
        need(isinstance(states, list) and len(states) == 2, f"{where}: levels of {states!r:.60}, not two DC states")
        need(isinstance(ref, dict) and ref.get("corner") == r.get("corner")
             and limits.number(ref, "temp_C", where) == limits.number(r, "temp_C", where),
             f"{where}: its reference is not of its condition ({ref!r:.80})")
        for st in states:
            need(isinstance(st, dict), f"{where}: a DC state's levels are {st!r:.60}")
            bad += levelmatch.judge(st, ref, f"{where} {st.get('state', '?')}")
    return bad


def measure(name, corner, T, wd, info, log, model) -> dict:
    sp = get(name)
    a, z = input_pin(sp), sp.outputs[0]
    t_ = bench._t(T)
    sweep = ngspice.read_wrdata(wd / f"dc_{t_}.txt")
    tr = ngspice.read_wrdata(wd / f"tran_{t_}.txt")
    dcs = dc_ends(sweep)
    zp = [float(d["v(z_p)"][0]) for d in dcs]
    zn = [float(d["v(z_n)"][0]) for d in dcs]
    diffs = [p - n for p, n in zip(zp, zn)]
    got = [1 if dv > 0 else 0 for dv in diffs]
    want = [model[(0,)][f"{z}_P"], model[(1,)][f"{z}_P"]]
    # VIL / VIH against the band's low edge at this temperature (unrounded, as limits.swing)
    edge_v = design.BAND_VT[0] * design.vt(T)
    vil, vih = threshold_crossings(sweep["v(a)"], sweep["v(z_p)"] - sweep["v(z_n)"], edge_v)
    # delays and transitions
    t = tr["time"] * 1e12
    dz = tr["v(z_p)"] - tr["v(z_n)"]
    cin = bench.crossings(t, tr["v(a)"], VDD / 2)
    tpd, edges = {}, {}
    for tm, v in info["edges"]:
        c = [x for x, s in cin if abs(x - tm) < SLEW_PS and s == (1 if v else -1)]
        if not c:
            continue
        out = [(x, s) for x, s in bench.crossings(t, dz) if c[0] < x < c[0] + 0.8 * SPACING_PS]
        if out:
            tpd[out[0][1]] = out[0][0] - c[0]
            edges[out[0][1]] = c[0]

    def tt(rail, sense):
        return round(float(bench.edge_transition(t, tr[rail], edges[sense], SPACING_PS)), 2) if sense in edges else None
    arc = {"from": a, "to": z, "unate": "positive",
           "delay_ps": round(float(np.mean([tpd[1], tpd[-1]])), 2) if 1 in tpd and -1 in tpd else None,
           "tpd_ps": [round(float(tpd[s]), 2) if s in tpd else None for s in (1, -1)],
           # Z_P's own edges (rise after A rises), and Z_N's (it falls then, rises after A falls)
           "rise_ps": tt("v(z_p)", 1), "fall_ps": tt("v(z_p)", -1),
           "n_rise_ps": tt("v(z_n)", -1), "n_fall_ps": tt("v(z_n)", 1)}
    labels = ["DC sweep of A", "transient"]
    vmax, where, per = bench.max_vce(info["devices"], [sweep, tr], labels)
    bmax, bwhere, _ = bench.max_vce(info["bias_devices"], [sweep, tr], labels)
    lv_max = max(float(np.max(d[f"v({n})"])) for d in (sweep, tr) for n in info["lv"]) if info["lv"] else None
    tail, tail_max = bench.static_current(d["i(vmd)"][0] for d in dcs)
    vdd, vdd_max = bench.static_current(-d["i(vdd)"][0] for d in dcs)
    small = small_signal_fF(log, T)
    swing = bench.least_swing(diffs)
    return {"cell": name, "corner": corner, "temp_C": T, "netlist": "pex",
            "swing_mV": round(swing * 1e3, 1), "band_mV": design.band_mv(T),
            "swing_VT": round(swing / design.vt(T), 2),
            # each DC state's high and low rail (A = 0, A = VDD), and cml_buf_x1's at this condition
            # (levels.measure), judged by levelmatch (levels_check)
            "levels_by_state": [{"state": f"{a}={k}", "high_V": round(max(p, n), 6), "low_V": round(min(p, n), 6)}
                                for k, (p, n) in enumerate(zip(zp, zn))],
            "reference": reference_levels(corner, T),
            "tail_uA": round(tail * 1e6, 1), "tail_uA_max": round(tail_max * 1e6, 1),
            "vdd_uA": round(vdd * 1e6, 3), "vdd_uA_max": round(vdd_max * 1e6, 3),
            "vb_V": round(float(np.mean([d["v(vb)"][0] for d in dcs])), 4),
            "vil_V": None if vil is None else round(vil, 4), "vih_V": None if vih is None else round(vih, 4),
            "vil_edge_mV": round(edge_v * 1e3, 2),
            "pins_small_fF": {a: round(max(small), 3)}, "pin_small_by_state_fF": [round(c, 3) for c in small],
            "arcs": [arc], "lv_max_V": None if lv_max is None else round(lv_max, 4),
            "max_vce_V": round(vmax, 4), "max_vce_device": where, "vce_V": per,
            "bias_max_vce_V": round(bmax, 4), "bias_max_vce_device": bwhere,
            "load": LOAD_CELL, "input_slew_ps": SLEW_PS,
            "function_ok": bool(got == want)}


def simulate(name, corners, temps, tag="lib", netlists_mode="RC") -> list:
    """FO1 records per corner and temperature, the cell, its bias cell and its load read as
    `netlists_mode` (sim.NETLISTS)."""
    from ..views import verilog
    ngspice.check_corners(corners)
    cell = sim.netlist(name, netlists_mode)
    bias, buf = sim.netlist(sim.BIAS, netlists_mode), sim.netlist(LOAD_CELL, netlists_mode)
    model = verilog.truth_table(name)

    def one(corner, T):
        wd = paths.BUILD / "sim" / name / f"{tag}_{corner}"
        d, info = deck(name, corner, [T], cell, bias, buf)
        log = ngspice.run(ngspice.klu_deck(d), wd, f"bench_{bench._t(T)}")
        return measure(name, corner, T, wd, info, log, model)

    return sim.per_condition(one, corners, temps)


# --- NLDM ---------------------------------------------------------------------------------------
def nldm_deck(name, corner, temps, dut, bias):
    sp = get(name)
    a, z = input_pin(sp), sp.outputs[0]
    slews, loads = NLDM_SLEWS_PS, design.NLDM_LOADS_FF
    settle = SETTLE_NLDM_PS
    edges = [(settle, 1), (2 * settle, 0)]
    t_end = 4 * settle
    L = [f"* idring NLDM {name} corner {corner}", ngspice.model_lines(corner, mos=True).rstrip(), ngspice.OPTIONS,
         f".include {dut.path}", f".include {bias.path}", f"VCC vcc 0 {tech.VCC}", f"VDD vdd 0 {VDD}"]
    for i, s in enumerate(slews):
        L += [f"VA{i} a{i}_s 0 dc 0 pwl({_pwl(edges, s, t_end)})", f"VQA{i} a{i}_s a{i} 0"]
    for i in range(len(slews)):
        for j, c in enumerate(loads):
            # each copy on a bias cell of its own (the module's docstring says why)
            vb = f"vb_{i}{j}"
            conn = {a: f"a{i}", f"{z}_P": f"zp_{i}{j}", f"{z}_N": f"zn_{i}{j}", "VB": vb, "VCC": "vcc",
                    "VEE": "0", "VDD": "vdd"}
            L += [f"CLP_{i}{j} zp_{i}{j} 0 {c * 1e-15:.4g}", f"CLN_{i}{j} zn_{i}{j} 0 {c * 1e-15:.4g}",
                  bench.instance(f"xb{i}{j}", bias, {"VCC": "vcc", "VEE": "0", "VB": vb}), ngspice.nodeset_vb(vb),
                  bench.instance(f"xd{i}{j}", dut, conn)]
    vecs = [f"v(a{i}) i(vqa{i})" for i in range(len(slews))]
    vecs += [f"v(zp_{i}{j}) v(zn_{i}{j}) v(vb_{i}{j})" for i in range(len(slews)) for j in range(len(loads))]
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for T in temps:
        C += [f"set temp = {T}", ngspice.tran(STEP_NLDM_PS, t_end), f"wrdata nldm_{bench._t(T)}.txt {' '.join(vecs)}",
              "destroy all"]
    C += ["quit", ".endc", ".end"]
    return "\n".join(L + C) + "\n", {"edges": edges}


def nldm_measure(name, T, wd, info) -> dict:
    """{"arcs": [one arc's tables], "pins_fF": {A: the largest large-signal fF over the edges and
    the input transitions}}."""
    sp = get(name)
    a, z = input_pin(sp), sp.outputs[0]
    slews, loads = NLDM_SLEWS_PS, design.NLDM_LOADS_FF
    settle = SETTLE_NLDM_PS
    d = ngspice.read_wrdata(wd / f"nldm_{bench._t(T)}.txt")
    t = d["time"] * 1e12
    arcs, caps = {}, []
    for i in range(len(slews)):
        va = d[f"v(a{i})"]
        cin_all = bench.crossings(t, va, VDD / 2)
        for tm, v in info["edges"]:
            caps.append(nldm.charge_capacitance(t, d[f"i(vqa{i})"], va, tm, settle, len(loads)))
            cin = [c for c, s in cin_all if abs(c - tm) < slews[i] and s == (1 if v else -1)]
            if not cin:
                continue
            for j in range(len(loads)):
                zp, zn = d[f"v(zp_{i}{j})"], d[f"v(zn_{i}{j})"]
                nxt = [(c, s) for c, s in bench.crossings(t, zp - zn) if cin[0] < c < cin[0] + 0.8 * settle]
                if not nxt:
                    continue
                c, s = nxt[0]
                rising = s > 0
                sense = "positive" if (v == 1) == rising else "negative"
                nldm._edge_record(arcs, (a, sense), (i, j), c - cin[0], rising,
                                  bench.edge_transition(t, zp, cin[0], settle),
                                  bench.edge_transition(t, zn, cin[0], settle))
    tabs = []
    for (x, sense), e in sorted(arcs.items()):
        entry = {"from": x, "to": z, "sense": sense, "index_1": list(slews), "index_2": list(loads)}
        for k, v in e.items():
            if v:
                entry[k] = [[round(float(np.mean(v[(i, j)])), 3) if (i, j) in v else None for j in range(len(loads))]
                            for i in range(len(slews))]
        tabs.append(entry)
    if not caps:
        raise ngspice.SimError(f"{name} {T} C: no edge of A to take a capacitance from")
    return {"arcs": tabs, "pins_fF": {a: round(float(max(caps)), 3)}}


def nldm_grid(name, corners, temps, tag="nldm") -> dict:
    """{corner: {temp: {"arcs": [...], "pins_fF": {A: fF}}}} (nldm.characterise's shape)."""
    dut, bias = sim.netlist(name), sim.netlist(sim.BIAS)

    def one(corner, T):
        wd = paths.BUILD / "sim" / name / f"{tag}_{corner}"
        dk, info = nldm_deck(name, corner, [T], dut, bias)
        # KLU as every NLDM deck (typ 27 C: the same tables to the last digit, 16 s against 18 s);
        # a KLU run that fails is run again with the default solver (ngspice.run)
        ngspice.run(ngspice.klu_deck(dk), wd, f"nldm_{bench._t(T)}")
        return corner, T, nldm_measure(name, T, wd, info)

    out = {}
    for corner, T, res in sim.per_condition(one, corners, temps):
        out.setdefault(corner, {})[T] = res
    return out
