"""The independent FO1 bench behind the figures the project publishes (reports/sim.md,
reports/table.md, docs/cells/<cell>.md): its own deck writer and its own measurement, written
apart from idring/charact. From the project it takes only the extracted netlists
(sim.netlist), the kit's model lines and the runner (ngspice), the levels record
(levels.measure), the cell registry (cells.get) and the library's input slews (design.SLEW_PS,
design.SLEW_CMOS_PS for a CMOS input).

One ngspice run per cell and condition: a DC sweep over every input state (swing, VCC current),
then one transient, started in the context where the timed input controls the output, that
switches the input up and down twice and measures the second pair (delays, Z_P's own
transitions between its settled levels; see gate_deck for why the first pair is not used). The cell is driven from an ideal differential source
between the library's levels, X_P = H - S*(1 - u), X_N = H - S*u, u a linear ramp of
slew/0.8 (so 10-90 % takes the slew), and loads one copy of itself: the copy's first input on
the DUT's output, its other inputs on the DUT's input nodes (load_pin; docs/spec.md section 6.2).
The converter's CMOS output is loaded by the kit's IO pad input (its own reading of the kit's
IO Liberty), the load the published converter figures stand for."""
import os
import re
from pathlib import Path

import numpy as np

from idring import cells, design, paths
from idring.charact import levels, ngspice, sim
from idring.verdict import need
from . import programme, wave
from .deck import VCC, VDD, instance

SPACING_PS = 300.0            # between two input edges: the slowest CML output settles in it
STEP_PS = 0.5                 # print step of a CML transient
EDGE_PAIRS = 2                # up-down pairs of a timed input; the last one is measured
CONV_SPACING_PS = 3000.0      # the converter's edges take 100-300 ps after up to 1050 ps (slow 125 C)
CONV_STEP_PS = 5.0
DC_POINTS = 16                # DC sweep points per input change: at 8 the sweep lost
                              # cml_nand4_x1's and cml_aoi22_x1's bias loop at slow 125 C
RUNS = paths.BUILD / "indep" / "fo1"    # <cell>/fo1_<corner><T>: the runner's log files the runs as "fo1"


def ramp_ps() -> float:
    """The source's full ramp: 10-90 % of it is the library's input slew."""
    return design.SLEW_PS / 0.8


# ---------------------------------------------------------------------------------- which arc
def timed_arc(name: str) -> list:
    """[(timed input, output)] the bench measures: the last input of a gate (A of a buffer),
    the latch's D->Q and CK->Q, the divider's CK->Q, the converter's A->Z."""
    spec = cells.get(name)
    out = (spec.outputs or spec.cmos_outputs)[0]
    if spec.sequential == "latch":
        return [("D", out), ("CK", out)]
    return [((spec.cmos_inputs + spec.inputs)[-1], out)]


def load_pin(ins) -> str:
    """The copy's input the DUT's output drives: its first, the wiring the published figures
    stand for (the report's FO1; the copy's other inputs on the DUT's own input nodes). Loading
    the copy's same-named input instead changes Z_P's transitions by up to 15 % on two-level
    gates (cml_and2_x1 B->Z typ 27 C: rise 14.3 against 16.9 ps), the lower pair's input being
    an emitter follower's base, the upper pair's a switching pair's."""
    return ins[0]


def context(name: str, pin: str) -> dict:
    """The other inputs' values where switching `pin` switches the output: the context the
    published arc stands for, the first in counting order (programme.controlling_context)."""
    return programme.controlling_context(cells.get(name), pin)


def gray(k: int, n: int) -> tuple:
    """The k-th state of an n-bit Gray walk (one input changes per step), first input first."""
    g = k ^ (k >> 1)
    return tuple((g >> (n - 1 - j)) & 1 for j in range(n))


# ---------------------------------------------------------------------------------- the deck
class Programme:
    """Each input's unit programme u(t): ramps of ramp_ps() between 0 and 1."""

    def __init__(self, names, start: dict | None = None):
        self.value = {n: (start or {}).get(n, 0) for n in names}
        self.events = {n: [(0.0, float(self.value[n]))] for n in names}

    def switch(self, name, value, mid_ps):
        """`name` to `value`, its mid-point (the differential crossing) at mid_ps."""
        if self.value[name] == value:
            return
        r = ramp_ps()
        self.events[name] += [(mid_ps - r / 2, self.value[name]), (mid_ps + r / 2, value)]
        self.value[name] = value

    def pwl(self, name, stop_ps) -> str:
        pts = self.events[name] + [(stop_ps + 100.0, self.value[name])]
        # times to 1e-6 ps: edges of two sources meant to coincide must land on the same instant
        return " ".join(f"{t * 1e-12:.12e} {v:g}" for t, v in pts)


def source_lines(pin: str, unit: str, high: float, swing: float) -> list:
    p = pin.lower()
    return [f"BP_{p} {p}_p 0 V = {high:.6f} - {swing:.6f}*(1 - v({unit}))",
            f"BN_{p} {p}_n 0 V = {high:.6f} - {swing:.6f}*v({unit})"]


def head(name, corner, temp, dut, bias, title, klu: bool = False) -> list:
    """The deck's models, options, netlists, supply and bias cell. `klu`: KLU's sparse solver,
    which took 45 % off cml_nor6_x1's run (DC 8.3 -> 3.5 s, transient 13.7 -> 7.8 s); the runner
    repeats a KLU deck that fails with the default solver."""
    return [f"* independent FO1 bench {name} {corner} {temp:g} C ({title})",
            ngspice.model_lines(corner, mos=bool(cells.get(name).cmos_outputs or cells.get(name).cmos_inputs)).rstrip(),
            ngspice.OPTIONS,          # the runner's retries key on this line
            *([ngspice.KLU] if klu else []),
            f".include {dut.path}", f".include {bias.path}",
            f"VCC vcc 0 {VCC}", "VMD vcc vcc_dut 0",
            instance("xbias", bias, {"VCC": "vcc", "VEE": "0", "VB": "vb"}),
            ".nodeset v(vb)=1.18"]    # the bias loop's zero-current solution is kept away


def control(temp, dc_line, dc_vecs, stop_ps, step_ps, tran_vecs) -> list:
    out = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"set temp = {temp:g}"]
    if dc_line:
        out += [dc_line, f"wrdata dc.txt {dc_vecs}"]
    out += [f"tran {step_ps:g}p {stop_ps:g}p 0 {0.9 * step_ps:g}p", f"wrdata tran.txt {tran_vecs}",
            "quit", ".endc", ".end"]
    return out


def gate_deck(name, corner, temp, dut, bias, lev) -> tuple:
    """A gate (or buffer): the DC Gray walk over every input state, then each timed input in
    turn: its context set, the input up and down EDGE_PAIRS times SPACING_PS apart, the last
    pair measured."""
    spec = cells.get(name)
    ins, out = spec.inputs, spec.outputs[0]
    # Each timed input goes up and down twice and the second pair is measured: the first output
    # edge after the operating point is late (cml_and3_x1 C->Z typ 27 C, output rising: 16.5 ps
    # from every input low, 14.2 ps from the context; from the second edge on 13.33, 13.33, 13.32),
    # the lower pairs' emitter nodes, held at the operating point only where no current flows,
    # still charging. The published bench's edges follow earlier ones too.
    first = timed_arc(name)[0][0]
    start = {**context(name, first), first: 0}
    prog = Programme(ins, start)
    edges, t = {}, 0.0
    for pin, _ in timed_arc(name):
        for x, v in {**context(name, pin), pin: 0}.items():
            prog.switch(x, v, t + ramp_ps())      # the context, settled by the input's first edge
        pairs = [(t + k * SPACING_PS, k % 2) for k in range(1, 1 + 2 * EDGE_PAIRS)]     # up, down, ...
        for mid, v in pairs:
            prog.switch(pin, v, mid)
        edges[pin] = pairs[-2:]
        t += (1 + 2 * EDGE_PAIRS) * SPACING_PS
    stop = t
    dut_conn = {"VCC": "vcc_dut", "VEE": "0", "VB": "vb", f"{out}_P": "z_p", f"{out}_N": "z_n"}
    load_conn = {"VCC": "vcc", "VEE": "0", "VB": "vb", f"{out}_P": "lz_p", f"{out}_N": "lz_n"}
    for x in ins:
        dut_conn[f"{x}_P"], dut_conn[f"{x}_N"] = f"{x.lower()}_p", f"{x.lower()}_n"
        load_conn[f"{x}_P"], load_conn[f"{x}_N"] = ("z_p", "z_n") if x == load_pin(ins) else \
            (f"{x.lower()}_p", f"{x.lower()}_n")
    L = head(name, corner, temp, dut, bias, ", ".join(f"{p}->{o}" for p, o in timed_arc(name)), klu=True)
    L += [instance("xdut", dut, dut_conn), instance("xload", dut, load_conn), "VK kk 0 dc 0"]
    n = len(ins)
    for j, x in enumerate(ins):
        # the sweep's k = 1 .. 2^n walks the states; at k = 0 (the transient) it adds nothing
        walk = ", ".join(["0, 0"] + [f"{k + 1}, {gray(k, n)[j] - start[x]}" for k in range(2 ** n)])
        lx = x.lower()
        L += [f"VU_{lx} w_{lx} 0 dc 0 pwl({prog.pwl(x, stop)})",
              f"BU_{lx} u_{lx} 0 V = v(w_{lx}) + pwl(v(kk), {walk})"]
        L += source_lines(x, f"u_{lx}", lev["high_V"], lev["swing_V"])
    vecs = " ".join(f"v({p.lower()}_p) v({p.lower()}_n)" for p in edges) + " v(z_p) v(z_n) i(vmd)"
    L += control(temp, f"dc VK 1 {2 ** n} {1 / DC_POINTS:g}", "v(kk) v(z_p) v(z_n) i(vmd)", stop, STEP_PS, vecs)
    return "\n".join(L) + "\n", {"kind": "gate", "out": out, "edges": edges, "stop": stop}


def latch_deck(name, corner, temp, dut, bias, lev) -> tuple:
    """The latch: D->Q while transparent (CK high), D up and down EDGE_PAIRS times, the last pair
    measured; then CK->Q: two opening CK edges with D opposite the stored Q, Q rising then
    falling. The copy's D on Q, its CK on the DUT's."""
    prog = Programme(["D", "CK"])
    s = SPACING_PS
    prog.switch("CK", 1, s / 2)
    plan = [("D", 1 - k % 2) for k in range(2 * EDGE_PAIRS)]
    plan += [("CK", 0), ("D", 1), ("CK", 1), ("CK", 0), ("D", 0), ("CK", 1)]
    edges, samples = {"D": [], "CK": []}, []
    t = s
    for pin, v in plan:
        samples.append(t - 10.0)              # every state settled just before the next edge
        prog.switch(pin, v, t)
        edges[pin].append((t, v))
        t += s
    samples.append(t - 10.0)
    stop = t
    # D->Q: the last pair while CK is high; CK->Q: the two opening edges (v = 1)
    edges = {"D": edges["D"][2 * EDGE_PAIRS - 2:2 * EDGE_PAIRS], "CK": [e for e in edges["CK"] if e[1] == 1]}
    conn = {"VCC": "vcc_dut", "VEE": "0", "VB": "vb", "D_P": "d_p", "D_N": "d_n", "CK_P": "ck_p", "CK_N": "ck_n",
            "Q_P": "z_p", "Q_N": "z_n"}
    load = {**conn, "VCC": "vcc", "D_P": "z_p", "D_N": "z_n", "Q_P": "lz_p", "Q_N": "lz_n"}
    L = head(name, corner, temp, dut, bias, "D->Q, CK->Q")
    L += [instance("xdut", dut, conn), instance("xload", dut, load)]
    for x in ("D", "CK"):
        L += [f"VU_{x.lower()} u_{x.lower()} 0 dc 0 pwl({prog.pwl(x, stop)})"]
        L += source_lines(x, f"u_{x.lower()}", lev["high_V"], lev["swing_V"])
    vecs = "v(d_p) v(d_n) v(ck_p) v(ck_n) v(z_p) v(z_n) i(vmd)"
    L += control(temp, "", "", stop, STEP_PS, vecs)
    return "\n".join(L) + "\n", {"kind": "latch", "out": "Q", "edges": edges, "samples": samples, "stop": stop}


def divider_deck(name, corner, temp, dut, bias, lev) -> tuple:
    """The divider: a clock of library-slew edges, each rising edge SPACING_PS apart; every
    rising edge changes Q. The copy's CK on Q."""
    prog = Programme(["CK"])
    s = SPACING_PS
    edges, samples = [], []
    t = s
    for k in range(2 * EDGE_PAIRS):     # Q rises, falls, rises, falls: the last pair measured
        samples.append(t - 10.0)
        prog.switch("CK", 1, t)
        edges.append((t, 1))
        prog.switch("CK", 0, t + s / 2)
        t += s
    samples.append(t - 10.0)
    stop = t
    edges = edges[-2:]
    conn = {"VCC": "vcc_dut", "VEE": "0", "VB": "vb", "CK_P": "ck_p", "CK_N": "ck_n", "Q_P": "z_p", "Q_N": "z_n"}
    load = {**conn, "VCC": "vcc", "CK_P": "z_p", "CK_N": "z_n", "Q_P": "lz_p", "Q_N": "lz_n"}
    L = head(name, corner, temp, dut, bias, "CK->Q", klu=True)
    L += [instance("xdut", dut, conn), instance("xload", dut, load),
          f"VU_ck u_ck 0 dc 0 pwl({prog.pwl('CK', stop)})"] + source_lines("CK", "u_ck", lev["high_V"], lev["swing_V"])
    L += control(temp, "", "", stop, STEP_PS, "v(ck_p) v(ck_n) v(z_p) v(z_n) i(vmd)")
    return "\n".join(L) + "\n", {"kind": "divider", "out": "Q", "edges": {"CK": edges}, "samples": samples,
                                 "stop": stop}


def pad_load_F() -> float:
    """The largest c2p input capacitance of the kit's IO pads (its typical Liberty), in F: the
    load the published converter figures stand for."""
    lib = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_io", "lib",
               "sg13g2_io_typ_1p2V_3p3V_25C.lib")
    need(lib.is_file(), f"{lib} is missing")
    text = lib.read_text()
    need(re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text), f"{lib}: load unit is not 1 pF")
    caps = [float(c) for c in re.findall(r"pin\s*\(\s*c2p\s*\)\s*\{[^}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", text)]
    need(caps, f"{lib}: no c2p pin capacitance")
    return max(caps) * 1e-12


def converter_deck(name, corner, temp, dut, bias, lev) -> tuple:
    """The converter: A low and high (DC), then A up and down CONV_SPACING_PS apart, Z on the
    pad's input capacitance, VDD = 1.2 V with its current measured."""
    prog = Programme(["A"])
    s = CONV_SPACING_PS
    prog.switch("A", 1, s / 2)
    prog.switch("A", 0, 3 * s / 2)
    stop = 5 * s / 2
    conn = {"VCC": "vcc_dut", "VEE": "0", "VB": "vb", "VDD": "vdd", "A_P": "a_p", "A_N": "a_n", "Z": "z"}
    L = head(name, corner, temp, dut, bias, "A->Z")
    L += [instance("xdut", dut, conn), f"VDD vdd 0 {VDD}", f"CPAD z 0 {pad_load_F():.6g}", "VK kk 0 dc 0",
          f"VU_a w_a 0 dc 0 pwl({prog.pwl('A', stop)})", "BU_a u_a 0 V = v(w_a) + v(kk)"]
    L += source_lines("A", "u_a", lev["high_V"], lev["swing_V"])
    vecs = "v(a_p) v(a_n) v(z) i(vmd) i(vdd)"
    L += control(temp, f"dc VK 0 1 {1 / DC_POINTS:g}", f"v(kk) {vecs}", stop, CONV_STEP_PS, vecs)
    return "\n".join(L) + "\n", {"kind": "converter", "out": "Z", "edges": {"A": [(s / 2, 1), (3 * s / 2, 0)]},
                                 "stop": stop}


CMOS_IN_SPACING_PS = 800.0    # cmos2cml: a rail's slower edge (a base rising through its pull-up) up to 120 ps
CMOS_IN_LOAD = "cml_buf_x1"   # cmos2cml's published FO1: its output on one cml_buf_x1's input


def cmos_in_deck(name, corner, temp, dut, bias, lev) -> tuple:
    """A CMOS input to a CML pair (cmos2cml): A from an ideal source between 0 and VDD (its 10-90 %
    the CMOS input slew, conditions.input_slew_cmos), a DC sweep of A over its two states, then A
    up and down EDGE_PAIRS times CMOS_IN_SPACING_PS apart, the last pair measured; Z_P/Z_N on the
    input of one extracted cml_buf_x1, VDD = 1.2 V on its own source."""
    spec = cells.get(name)
    slew = float(design.SLEW_CMOS_PS)
    ramp = slew / 0.8
    x, out = spec.cmos_inputs[0], spec.outputs[0]
    s = CMOS_IN_SPACING_PS
    pts, v = [(0.0, 0.0)], 0
    pairs = [(k * s, k % 2) for k in range(1, 1 + 2 * EDGE_PAIRS)]
    for mid, new in pairs:
        pts += [(mid - ramp / 2, v), (mid + ramp / 2, new)]
        v = new
    stop = (1 + 2 * EDGE_PAIRS) * s
    pts.append((stop + 100.0, v))
    pwl = " ".join(f"{t * 1e-12:.12e} {u * VDD:g}" for t, u in pts)
    buf = sim.netlist(CMOS_IN_LOAD)
    conn = {"VCC": "vcc_dut", "VEE": "0", "VB": "vb", "VDD": "vdd", x: "a", f"{out}_P": "z_p", f"{out}_N": "z_n"}
    L = head(name, corner, temp, dut, bias, f"{x}->{out}", klu=True)
    L += [f".include {buf.path}", instance("xdut", dut, conn),
          instance("xload", buf, {"VCC": "vcc", "VEE": "0", "VB": "vb", "A_P": "z_p", "A_N": "z_n",
                                  "Z_P": "lz_p", "Z_N": "lz_n"}),
          f"VDD vdd 0 {VDD}", "VK kk 0 dc 0", f"VW w_a 0 dc 0 pwl({pwl})", f"BA a 0 V = v(w_a) + {VDD:g}*v(kk)"]
    vecs = "v(a) v(z_p) v(z_n) i(vmd) i(vdd)"
    L += control(temp, f"dc VK 0 1 {1 / DC_POINTS:g}", f"v(kk) {vecs}", stop, STEP_PS, vecs)
    return "\n".join(L) + "\n", {"kind": "cmos_in", "out": out, "edges": {x: pairs[-2:]}, "stop": stop,
                                 "slew": slew}


def deck(name, corner, temp, dut, bias) -> tuple:
    spec = cells.get(name)
    lev = levels.measure(corner, temp, spec.level)
    writer = (converter_deck if spec.cmos_outputs else cmos_in_deck if spec.cmos_inputs
              else latch_deck if spec.sequential == "latch" else divider_deck if spec.sequential else gate_deck)
    return writer(name, corner, float(temp), dut, bias, lev)


# ---------------------------------------------------------------------------------- measurement
def dc_states(d: dict) -> dict:
    """The DC sweep's rows at whole k (each a settled input state): {vector: array}."""
    k = d["v(kk)"]
    at = np.abs(k - np.round(k)) < 1e-6
    need(at.sum() >= 2, "the DC sweep holds fewer than two input states")
    return {v: a[at] for v, a in d.items()}


def swing_and_current(dz, i_vcc) -> dict:
    """swing: the least |differential output| over the settled states; VCC current: their mean
    and largest (docs/spec.md section 6.2: the published swing and currents)."""
    dz, i_vcc = np.abs(np.asarray(dz, float)), np.asarray(i_vcc, float)
    need(len(dz) and len(i_vcc), "no settled state to take a swing or current from")
    return {"swing_mV": float(dz.min()) * 1e3, "tail_uA": float(i_vcc.mean()) * 1e6,
            "tail_uA_max": float(i_vcc.max()) * 1e6}


def arc_delays(t, dx, dz, edges, window, ramp: float | None = None) -> dict:
    """{+1: delay to the output rising, -1: to the output falling} (ps) of each input edge:
    from the input pair's differential crossing (a CMOS input: dx is it less VDD/2) to the output
    pair's first crossing after it; `ramp`: the input's ramp, when not the library's."""
    out = {}
    cx, cz_all = wave.crossings(t, dx, 0.0), wave.crossings(t, dz, 0.0)
    for mid, _ in edges:
        near = cx[np.abs(cx - mid) < (ramp or ramp_ps())]
        need(len(near), f"no input crossing near {mid:.0f} ps")
        tin = float(near[0])
        cz = cz_all[(cz_all > tin) & (cz_all < tin + window)]
        need(len(cz), f"no output crossing within {window:.0f} ps of the input edge at {tin:.1f} ps")
        direction = 1 if np.interp(cz[0] + 1.0, t, dz) > 0 else -1
        out.setdefault(direction, []).append(float(cz[0] - tin))
    need(set(out) == {1, -1}, f"the output did not both rise and fall (edges {sorted(out)})")
    return {k: float(np.mean(v)) for k, v in out.items()}


def rail_transitions(t, y, edges, spacing, pre, ramp: float | None = None) -> dict:
    """{+1: 10-90 % time of the rail's rising edge, -1: of its falling edge} between the levels
    it settles at before and after each input edge (wave.edge_transition)."""
    out = {}
    for mid, _ in edges:
        tt, before, after = wave.edge_transition(t, y, mid - (ramp or ramp_ps()), mid + spacing - 10.0, pre, pre, "Z_P")
        out.setdefault(1 if after > before else -1, tt)
    need(set(out) == {1, -1}, "the output rail did not both rise and fall")
    return out


def measure_cml(d: dict, info: dict, arcs: list, states: dict, spacing: float) -> dict:
    """One record: swing and current from `states` (DC rows or settled samples), each arc's
    delays and Z_P's own transitions from the transient `d`."""
    t = d["time"] * 1e12
    dz = d["v(z_p)"] - d["v(z_n)"]
    rec = swing_and_current(states["v(z_p)"] - states["v(z_n)"], states["i(vmd)"])
    rec["arcs"] = {}
    for pin, out in arcs:
        dx = d[f"v({pin.lower()}_p)"] - d[f"v({pin.lower()}_n)"]
        edges = info["edges"][pin]
        dl = arc_delays(t, dx, dz, edges, spacing / 2)
        tr = rail_transitions(t, d["v(z_p)"], edges, spacing, 40.0)
        rec["arcs"][f"{pin}->{out}"] = {"delay_ps": (dl[1] + dl[-1]) / 2, "tpd_rise_ps": dl[1], "tpd_fall_ps": dl[-1],
                                        "rise_ps": tr[1], "fall_ps": tr[-1]}
    return rec


def samples_of(d: dict, times) -> dict:
    """The transient's vectors at the settled sample times."""
    t = d["time"] * 1e12
    return {v: np.array([np.interp(s, t, a) for s in times]) for v, a in d.items()}


def measure(name: str, wd: Path, info: dict) -> dict:
    tr = ngspice.read_wrdata(wd / "tran.txt")
    kind = info["kind"]
    if kind == "gate":
        return measure_cml(tr, info, timed_arc(name), dc_states(ngspice.read_wrdata(wd / "dc.txt")), SPACING_PS)
    if kind in ("latch", "divider"):         # no DC state: the settled samples of the run
        return measure_cml(tr, info, timed_arc(name), samples_of(tr, info["samples"]), SPACING_PS)
    if kind == "cmos_in":
        return measure_cmos_in(tr, dc_states(ngspice.read_wrdata(wd / "dc.txt")), info)
    return measure_converter(tr, dc_states(ngspice.read_wrdata(wd / "dc.txt")), info)


def measure_converter(d: dict, states: dict, info: dict) -> dict:
    """Swing = Z high state - Z low state; VCC and VDD currents over the two DC states; delay
    from the input crossing to Z crossing VDD/2; Z's 10-90 % between its settled levels."""
    t = d["time"] * 1e12
    z = states["v(z)"]
    need(len(z) == 2, f"the converter's DC sweep holds {len(z)} states, not 2")
    rec = {"swing_mV": float(z[1] - z[0]) * 1e3, "tail_uA": float(np.mean(states["i(vmd)"])) * 1e6,
           "tail_uA_max": float(np.max(states["i(vmd)"])) * 1e6,
           "vdd_uA_max": float(np.max(-states["i(vdd)"])) * 1e6}
    dx = d["v(a_p)"] - d["v(a_n)"]
    edges = info["edges"]["A"]
    dl = arc_delays(t, dx, d["v(z)"] - VDD / 2, edges, 0.8 * CONV_SPACING_PS)
    tr = rail_transitions(t, d["v(z)"], edges, CONV_SPACING_PS, 200.0)
    rec["arcs"] = {"A->Z": {"delay_ps": (dl[1] + dl[-1]) / 2, "tpd_rise_ps": dl[1], "tpd_fall_ps": dl[-1],
                            "rise_ps": tr[1], "fall_ps": tr[-1]}}
    return rec


def measure_cmos_in(d: dict, states: dict, info: dict) -> dict:
    """cmos2cml: swing and VCC current over A's two DC states, the VDD current too; the delay from
    A crossing VDD/2 to Z_P - Z_N crossing zero; Z_P's own 10-90 % between its settled levels."""
    t = d["time"] * 1e12
    (x, edges), = info["edges"].items()
    rec = swing_and_current(states["v(z_p)"] - states["v(z_n)"], states["i(vmd)"])
    need(len(states["v(z_p)"]) == 2, f"the DC sweep holds {len(states['v(z_p)'])} states of A, not 2")
    rec["vdd_uA_max"] = float(np.max(-states["i(vdd)"])) * 1e6
    ramp = info["slew"] / 0.8
    dl = arc_delays(t, d["v(a)"] - VDD / 2, d["v(z_p)"] - d["v(z_n)"], edges, CMOS_IN_SPACING_PS / 2, ramp)
    tr = rail_transitions(t, d["v(z_p)"], edges, CMOS_IN_SPACING_PS, 40.0, ramp)
    rec["arcs"] = {f"{x}->{info['out']}": {"delay_ps": (dl[1] + dl[-1]) / 2, "tpd_rise_ps": dl[1],
                                           "tpd_fall_ps": dl[-1], "rise_ps": tr[1], "fall_ps": tr[-1]}}
    return rec


def power_mW(name: str, rec: dict) -> float:
    """VCC x the largest VCC current (+ VDD x the largest VDD current of a cell on VDD)."""
    mw = VCC * rec["tail_uA_max"] * 1e-3
    if "VDD" in cells.get(name).supplies:
        mw += VDD * rec["vdd_uA_max"] * 1e-3
    return mw


def run(name: str, corner: str, temp: float, build: Path | None = None) -> dict:
    """The bench of one cell at one condition: one ngspice run, its record (delays in ps,
    swing in mV, currents in uA, power in mW)."""
    dut, bias = sim.netlist(name), sim.netlist(sim.BIAS)
    text, info = deck(name, corner, temp, dut, bias)
    wd = (build or RUNS) / name / f"fo1_{corner}{temp:g}"
    tries = None
    if cells.get(name).cmos_outputs:
        # the converter's decks as the runner's notes say they converge (idring/charact/ngspice.py:
        # at typ -40 C its operating point only with a 1e10 ohm shunt): that first, then as written
        tries = [text.replace(ngspice.OPTIONS, ".option rshunt=1e10", 1), text]
    ngspice.run(text, wd, "fo1", tries=tries)
    rec = measure(name, wd, info)
    rec.update({"cell": name, "corner": corner, "temp_C": float(temp)})
    rec["power_mW"] = power_mW(name, rec)
    return rec


# ---------------------------------------------------------------------------------- area
PR_BOUNDARY = (189, 4)        # the kit's prBoundary layer, the cell's placement outline


def gds_boundary(name: str, gds: Path | None = None) -> dict:
    """{width_um, height_um, area_um2} of the cell's prBoundary box in its own GDS (the kit's
    outline layer, read with the klayout module): the area a placer and the views stand for."""
    import klayout.db as db
    from idring.verdict import read_into
    gds = Path(gds or paths.CELLS / f"{name}.gds")
    ly = read_into(db.Layout(), gds, "cell GDS")
    tops = [c for c in ly.top_cells() if c.name == name]
    need(len(tops) == 1, f"{gds.name}: no top cell {name}")
    li = ly.find_layer(*PR_BOUNDARY)
    need(li is not None, f"{gds.name}: no prBoundary layer {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}")
    box = tops[0].dbbox_per_layer(li)
    need(not box.empty() and box.area() > 0, f"{gds.name}: empty prBoundary")
    return {"width_um": box.width(), "height_um": box.height(), "area_um2": box.width() * box.height()}
