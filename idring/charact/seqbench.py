"""Clocked benches: the latch (function, CK->Q and D->Q, setup/hold) and the divider
(function and maximum toggle rate). Extracted netlists, FO1, VB from the extracted bias
cell, sources at the library's own levels (levels.py) and slew, as in the logic bench.

Latch setup/hold: windows in which D changes at an offset from the closing CK edge, from
-15 ps to +15 ps in 1 ps steps; a window captures the new value if Q holds it afterwards.
The boundary sits within 1 ps of the edge at every corner and temperature; if it left the
sweep, no pair of windows would bracket it and the test fails.
The boundary offset d* (D's mid-point minus CK's) gives setup = -d* (data must arrive that
long before the clock closes) and hold = d* (it must stay that long after). At this 1 ps
resolution no window came out undecided, so setup + hold = 0 is what the cell shows, not a
definition: a window that settles to neither value fails the function check.

Divider: a differential sine clock stepping through frequencies (FREQS_GHZ, CYCLES each);
at each step the divider passes when Q makes exactly one rising crossing per two clock
periods over the last CHECK cycles and swings at least the swing band's low edge (6 VT). The
maximum toggle rate is the highest step below which every step passes.

Output transitions (both benches): 10-90 % between the levels Q settles at before and after
each edge, never the run's extremes (the setup sweep's over- and undershoot are not levels).
The divider's delay, transitions and swing come from a square clock at the library's slew ahead
of the sine (SQUARE_PERIOD_PS): at the sine's first step, 10 GHz, Q never settled (24 mV short
of its level 90 ps before each edge) and its swing was a peak-to-peak with the overshoot in it.
"""
import math
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from .. import design, paths, spec, tech
from ..cells import get
from ..views import verilog
from . import bench, levels, limits, ngspice, sim

# The logic bench's step (0.2 ps before, when coarser steps stalled the latch's setup sweep on the
# C-only netlists). On the RC netlists, against 0.2 ps: latch CK->Q and D->Q equal to 0.01 ps at
# typ 27/125 C and slow -40 C, rise/fall within 0.08 ps, the same setup/hold, swing and Vce, with
# no stalled run (typ 125 C stalled at 0.2 ps, then passed at 0.8 of it); divider CK->Q 15.73 ps
# (15.72), the same toggle steps. 40 % of the run time (the latch's 14.8 ns held 83,000 points).
STEP_PS = bench.STEP_PS
OFFSETS = list(range(-15, 16))          # ps, D edge minus closing CK edge
WINDOW_PS = 360.0
PHASE_A_PS = 300.0                      # between the latch's phase-A events: every one settles
FREQS_GHZ = [10, 20, 30, 35, 40, 42.5, 45, 47.5, 50, 52.5, 55, 60, 70, 80]
CYCLES, CHECK = 24, 16
# the divider's square-clock phase: 2.5 GHz, Q settled 300 ps before each change; the first two
# rising edges bring it into step, the others give its delay, transitions and swing
SQUARE_PERIOD_PS, SQUARE_CYCLES, SQUARE_SKIP = 400.0, 6, 2


def step_swing(temp_c: float) -> float:
    """The differential output a settled latch window must reach to count: seq.step_swing of the
    design swing at this temperature (docs/spec.md 4.3)."""
    return spec.get("seq.step_swing") * design.SWING * (temp_c + 273.15) / design.T_NOM_K


def divider_swing(temp_c: float) -> float:
    """The output swing a divider step must reach to count: the swing band's low edge at this
    temperature (docs/spec.md 4.1, 4.3 div2.toggle_min), the least swing the library's next gate
    switches fully on; a divider that swings less has stopped being a library cell."""
    return design.BAND_VT[0] * design.vt(temp_c)


def latch_settled(dq_at_windows: list, temp_c: float) -> bool:
    """Every setup/hold window's Q settled: its differential output beyond step_swing either way."""
    return bool(dq_at_windows) and all(abs(v) > step_swing(temp_c) for v in dq_at_windows)


def divider_step_ok(q_rises: int, swing_v: float, temp_c: float) -> bool:
    """A divider step passes when Q rose once per two clock periods over the CHECK periods and
    its single-ended peak-to-peak swing is at least divider_swing (the band edge passes)."""
    return q_rises == CHECK // 2 and swing_v >= divider_swing(temp_c)


def _head(name, corner, temp, dut, bias, tag):
    return [f"* idring clocked bench {name} corner {corner} ({tag})", ngspice.model_lines(corner).rstrip(),
            ngspice.OPTIONS, f".include {dut.path}", f".include {bias.path}",
            f"VCC vcc 0 {tech.VCC}", "VMD vcc vcc_dut 0",
            bench.instance("xbias", bias, {"VCC": "vcc", "VEE": "0", "VB": "vb"}),
            ngspice.nodeset_vb(), *levels.source(corner, temp, get(name).level)]


def _unit(events):
    return ngspice.pwl(events)


def _diff_source(pin, unit_node):
    p = pin.lower()
    return [f"BP_{p} {p}_p 0 V = v({levels.HI}) - v({levels.SW})*(1 - v({unit_node}))",
            f"BN_{p} {p}_n 0 V = v({levels.HI}) - v({levels.SW})*v({unit_node})"]


class _Prog:
    """Unit-step programme for several inputs: ramps of SLEW_PS/0.8 between 0 and 1."""

    def __init__(self, names):
        self.ramp = design.SLEW_PS / 0.8
        self.ev = {n: [(0.0, 0)] for n in names}
        self.val = {n: 0 for n in names}

    def set(self, name, value, t_mid):
        """Switch `name` to value with its 50 % point at t_mid."""
        if self.val[name] == value:
            return
        t0 = t_mid - self.ramp / 2
        if t0 <= self.ev[name][-1][0]:
            raise ValueError(f"{name}: overlapping edges at {t_mid} ps")
        self.ev[name] += [(t0, self.val[name]), (t0 + self.ramp, value)]
        self.val[name] = value


# ----------------------------------------------------------------------------------------------
def latch_deck(name, corner, temps, dut, bias, tag):
    conn = {"VCC": "vcc_dut", "VEE": "0", "VB": "vb", "D_P": "d_p", "D_N": "d_n", "CK_P": "ck_p",
            "CK_N": "ck_n", "Q_P": "q_p", "Q_N": "q_n"}
    load = {"VCC": "vcc", "VEE": "0", "VB": "vb", "D_P": "q_p", "D_N": "q_n", "CK_P": "ck_p",
            "CK_N": "ck_n", "Q_P": "lq_p", "Q_N": "lq_n"}
    pr = _Prog(["D", "CK"])
    samples = []                       # (time, expected from the model? filled later), phase A
    # phase A: transparent and hold behaviour, one event per PHASE_A_PS
    seq = [("CK", 1), ("D", 1), ("CK", 0), ("D", 0), ("CK", 1), ("D", 1), ("D", 0), ("CK", 0), ("D", 1),
           ("CK", 1), ("CK", 0)]
    t = PHASE_A_PS
    for n, v in seq:
        pr.set(n, v, t)
        t += PHASE_A_PS
        samples.append(t - 20.0)
    phase_a_end = t
    # phase B: setup/hold windows; CK opens with D = old, D moves to new at CK_close + offset
    windows = []
    for k, off in enumerate(OFFSETS):
        old = k % 2
        t0 = phase_a_end + k * WINDOW_PS
        pr.set("D", old, t0 + 30.0)
        pr.set("CK", 1, t0 + 80.0)
        close = t0 + 200.0
        pr.set("CK", 0, close)
        pr.set("D", 1 - old, close + off)
        windows.append((off, old, close, t0 + WINDOW_PS - 10.0))
    t_end = phase_a_end + len(OFFSETS) * WINDOW_PS + 50.0
    L = _head(name, corner, temps[0], dut, bias, tag)
    L += [bench.instance("xdut", dut, conn), bench.instance("xload", dut, load)]
    for n in ("D", "CK"):
        L.append(f"VU_{n.lower()} u_{n.lower()} 0 dc 0 pwl({_unit(pr.ev[n] + [(t_end + 100.0, pr.val[n])])})")
        L += _diff_source(n, f"u_{n.lower()}")
    devs = bench.device_nodes(dut, "xdut", conn)
    bdevs = bench.device_nodes(bias, "xbias", {"VCC": "vcc", "VEE": "0", "VB": "vb"})
    nodes = sorted({x for _, c, e, _ in devs + bdevs for x in (c, e) if x != "0"})
    vecs = " ".join([f"v({x})" for x in dict.fromkeys(["d_p", "d_n", "ck_p", "ck_n", "q_p", "q_n", "vb"] + nodes)]
                    + ["i(vmd)"])
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for T in temps:
        C += [f"set temp = {T}", *levels.alter(corner, T, get(name).level), ngspice.tran(STEP_PS, t_end), f"wrdata tran_{bench._t(T)}.txt {vecs}",
              "destroy all"]
    C += ["quit", ".endc", ".end"]
    info = {"events": pr.ev, "samples": samples, "windows": windows, "devices": devs, "bias_devices": bdevs,
            "t_end": t_end}
    return "\n".join(L + C) + "\n", info


def _model_samples(name, events, times) -> list:
    """Q of the committed Verilog model at `times`, driven by the same input edges (mid-points)."""
    spec = get(name)
    ins = spec.inputs
    edges = []
    for n in ins:
        ev = events[n]
        for (t0, v0), (t1, v1) in zip(ev[1::2], ev[2::2]):
            edges.append(((t0 + t1) / 2, n, v1))
    edges.sort()
    tb = ["`timescale 1ps/1fs", "module tb;"] + [f"  reg {n}_P, {n}_N;" for n in ins] + ["  wire Q_P, Q_N;",
          f"  {name} dut ({', '.join(f'.{n}_{p}({n}_{p})' for n in ins for p in 'PN')}, .Q_P(Q_P), .Q_N(Q_N));",
          "  initial begin"]
    tb += [f"    {n}_P = 0; {n}_N = 1;" for n in ins]
    now = 0.0
    merged = sorted([(t, "e", n, v) for t, n, v in edges] + [(t, "s", "", 0) for t in times])
    for t, kind, n, v in merged:
        tb.append(f"    #{t - now:.3f};")
        now = t
        tb.append(f"    {n}_P = {v}; {n}_N = {1 - v};" if kind == "e" else '    $display("%b", Q_P);')
    tb += ["    $finish;", "  end", "endmodule"]
    with tempfile.TemporaryDirectory() as d:
        Path(d, "tb.v").write_text("\n".join(tb) + "\n")
        exe = Path(d, "tb.vvp")
        c = subprocess.run([shutil.which("iverilog"), "-g2012", "-o", str(exe), str(verilog.path(name)),
                            str(Path(d, "tb.v"))], capture_output=True, text=True)
        if c.returncode:
            raise RuntimeError(c.stderr)
        out = subprocess.run([shutil.which("vvp"), str(exe)], capture_output=True, text=True).stdout.split()
    return [int(x) if x in "01" else None for x in out if x in ("0", "1", "x", "z")]


def _at(t, y, tq):
    return float(np.interp(tq, t, y))


def capture_boundary(windows: list) -> tuple:
    """(monotonic, d*) of the setup sweep's windows [(offset, captured)]: monotonic when every
    captured offset lies before every retained one (the latest capture below the earliest
    retention); d* halfway between those two (NaN when not monotonic)."""
    captured = [off for off, c in windows if c]
    retained = [off for off, c in windows if not c]
    monotonic = bool(captured) and bool(retained) and max(captured) < min(retained)
    return monotonic, (max(captured) + min(retained)) / 2 if monotonic else float("nan")


def latch_static_current(currents_at_samples) -> float:
    """The largest VCC current over the latch's settled states (the phase-A samples, each 280 ps
    after an input edge: every D, CK and stored-Q combination the bench visits)."""
    currents = [float(i) for i in currents_at_samples]
    if not currents:
        raise ValueError("no settled sample to take a current from")
    return max(currents)


def latch_measure(name, corner, temps, wd, info, model_q):
    recs = []
    for T in temps:
        tr = ngspice.read_wrdata(wd / f"tran_{bench._t(T)}.txt")
        t = tr["time"] * 1e12
        dq = tr["v(q_p)"] - tr["v(q_n)"]
        got = [1 if _at(t, dq, s) > 0 else 0 for s in info["samples"]]
        ok = got == model_q
        swing = bench.least_swing(_at(t, dq, s) for s in info["samples"])
        # setup/hold
        cap = [(off, (1 if _at(t, dq, ts) > 0 else 0) == 1 - old) for off, old, close, ts in info["windows"]]
        settled = latch_settled([_at(t, dq, ts) for _, _, _, ts in info["windows"]], T)
        monotonic, dstar = capture_boundary(cap)
        # delays in phase A: CK->Q on opening edges that change Q, D->Q while transparent
        arcs = []
        for src in ("CK", "D"):
            ev = info["events"][src]
            dx = tr[f"v({src.lower()}_p)"] - tr[f"v({src.lower()}_n)"]
            ds, rf = [], {}
            for (t0, _), (t1, _) in zip(ev[1::2], ev[2::2]):
                tin = (t0 + t1) / 2
                if tin > info["samples"][-1]:
                    break
                cin = [c for c, _ in bench.crossings(t, dx) if abs(c - tin) < design.SLEW_PS]
                cout = [(c, s) for c, s in bench.crossings(t, dq) if cin and cin[0] < c < cin[0] + 100]
                if cin and cout:
                    ds.append(cout[0][0] - cin[0])
                    # phase-A edges are PHASE_A_PS apart: the levels settled before and after this one
                    rf.setdefault(cout[0][1], bench.edge_transition(t, tr["v(q_p)"], cin[0], PHASE_A_PS))
            arcs.append({"from": src, "to": "Q", "delay_ps": round(float(np.mean(ds)), 2) if ds else None,
                         "rise_ps": round(float(rf.get(1, float("nan"))), 2),
                         "fall_ps": round(float(rf.get(-1, float("nan"))), 2),
                         "unate": "non_unate" if src == "CK" else "positive"})
        vmax, where, per = bench.max_vce(info["devices"], [tr], ["transient"])
        bmax, bwhere, _ = bench.max_vce(info["bias_devices"], [tr], ["transient"])
        recs.append({"cell": name, "corner": corner, "temp_C": T, "netlist": "pex",
                     "swing_mV": round(swing * 1e3, 1), "band_mV": design.band_mv(T),
                     "swing_VT": round(swing / design.vt(T), 2),
                     "tail_uA": round(float(np.median(tr["i(vmd)"])) * 1e6, 1), "arcs": arcs,
                     # a clocked bench has no DC input states: a latch's static states are its
                     # settled phase-A samples, and the largest current over them is what
                     # docs/spec.md liberty.leakage asks for
                     "tail_uA_max": round(latch_static_current(_at(t, tr["i(vmd)"], s) for s in info["samples"]) * 1e6, 1),
                     "vb_V": round(float(np.median(tr["v(vb)"])), 4),
                     "setup_ps": round(-dstar, 1), "hold_ps": round(dstar, 1),
                     "setup_monotonic": monotonic and settled,
                     "max_vce_V": round(vmax, 4), "max_vce_device": where, "vce_V": per,
                     "bias_max_vce_V": round(bmax, 4), "bias_max_vce_device": bwhere,
                     "function_ok": bool(ok and monotonic and settled)})
    return recs


# ----------------------------------------------------------------------------------------------
def div_deck(name, corner, temps, dut, bias, tag):
    conn = {"VCC": "vcc_dut", "VEE": "0", "VB": "vb", "CK_P": "ck_p", "CK_N": "ck_n", "Q_P": "q_p", "Q_N": "q_n"}
    load = {"VCC": "vcc", "VEE": "0", "VB": "vb", "CK_P": "q_p", "CK_N": "q_n", "Q_P": "lq_p", "Q_N": "lq_n"}
    # first a square clock at the library's slew, slow enough for Q to settle between edges (its
    # delay, transitions and swing), then a stepped-frequency sine (the toggle rate), whose
    # phase is piecewise linear in time, a PWL "phase" source held at 0 until the sine starts
    pr = _Prog(["CK"])
    rises = []
    for k in range(SQUARE_CYCLES):
        t0 = k * SQUARE_PERIOD_PS
        pr.set("CK", 1, t0 + SQUARE_PERIOD_PS / 4)
        pr.set("CK", 0, t0 + 3 * SQUARE_PERIOD_PS / 4)
        rises.append(t0 + SQUARE_PERIOD_PS / 4)
    t = SQUARE_CYCLES * SQUARE_PERIOD_PS
    ph, pts = 0.0, [(0.0, 0.0), (t, 0.0)]
    bounds = []
    for f in FREQS_GHZ:
        dt = CYCLES / f * 1e3                 # ps
        bounds.append((f, t, t + dt))
        t += dt
        ph += 2 * math.pi * CYCLES
        pts.append((t, ph))
    t_end = t
    L = _head(name, corner, temps[0], dut, bias, tag)
    L += [bench.instance("xdut", dut, conn), bench.instance("xload", dut, load),
          f"VPH ph 0 dc 0 pwl({ngspice.pwl(pts)})",
          f"VSQ usq 0 dc 0 pwl({_unit(pr.ev['CK'] + [(t_end + 100.0, 0)])})",
          # the square phase, then a differential sine at the library swing about the CML levels
          # (it starts at the low rail, where the square phase ends)
          "BU u_ck 0 V = v(usq) + 0.5 - 0.5*cos(v(ph))"] + _diff_source("CK", "u_ck")
    devs = bench.device_nodes(dut, "xdut", conn)
    bdevs = bench.device_nodes(bias, "xbias", {"VCC": "vcc", "VEE": "0", "VB": "vb"})
    nodes = sorted({x for _, c, e, _ in devs + bdevs for x in (c, e) if x != "0"})
    vecs = " ".join([f"v({x})" for x in dict.fromkeys(["ck_p", "ck_n", "q_p", "q_n", "vb"] + nodes)] + ["i(vmd)"])
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for T in temps:
        C += [f"set temp = {T}", *levels.alter(corner, T, get(name).level), ngspice.tran(STEP_PS, t_end), f"wrdata tran_{bench._t(T)}.txt {vecs}",
              "destroy all"]
    C += ["quit", ".endc", ".end"]
    return "\n".join(L + C) + "\n", {"bounds": bounds, "rises": rises, "devices": devs, "bias_devices": bdevs}


def div_measure(name, corner, temps, wd, info):
    recs = []
    for T in temps:
        tr = ngspice.read_wrdata(wd / f"tran_{bench._t(T)}.txt")
        t = tr["time"] * 1e12
        dq = tr["v(q_p)"] - tr["v(q_n)"]
        dck = tr["v(ck_p)"] - tr["v(ck_n)"]
        steps = []
        for f, a, b in info["bounds"]:
            a2 = b - CHECK / f * 1e3
            m = (t >= a2) & (t <= b)
            ups = [c for c, s in bench.crossings(t[m], dq[m]) if s > 0]
            sw = float(np.ptp(tr["v(q_p)"][m]))
            good = divider_step_ok(len(ups), sw, T)
            steps.append({"f_GHz": f, "q_rises": len(ups), "expected": CHECK // 2, "swing_mV": round(sw * 1e3, 1),
                          "ok": bool(good)})
        max_f = limits.highest_passing(steps, "f_GHz")
        # function against the Verilog model at the first step: Q changes only after rising CK
        # edges and once per edge pair: compare the sequence sampled before each rising CK edge
        f0, a, b = info["bounds"][0]
        m = (t >= a + 2e3 / f0) & (t <= b)
        ck_up = [c for c, s in bench.crossings(t[m], dck[m]) if s > 0]
        qs = [1 if _at(t, dq, c - 0.2e3 / f0) > 0 else 0 for c in ck_up]
        model = _div_model(name, len(qs), qs[0] if qs else 0)
        ok = bool(qs) and qs == model and steps[0]["ok"]
        vmax, where, per = bench.max_vce(info["devices"], [tr], ["transient"])
        bmax, bwhere, _ = bench.max_vce(info["bias_devices"], [tr], ["transient"])
        arc, swing = _square_phase(t, dck, dq, tr["v(q_p)"], info["rises"])
        recs.append({"cell": name, "corner": corner, "temp_C": T, "netlist": "pex",
                     "swing_mV": round(swing * 1e3, 1), "band_mV": design.band_mv(T),
                     "swing_VT": round(swing / design.vt(T), 2),
                     "tail_uA": round(float(np.median(tr["i(vmd)"])) * 1e6, 1),
                     # a divider has no static state (its clock runs through the whole bench):
                     # its largest static current is taken as the median over the transient, the
                     # current between edges, where its tails are steered fully one way
                     "tail_uA_max": round(float(np.median(tr["i(vmd)"])) * 1e6, 1),
                     "vb_V": round(float(np.median(tr["v(vb)"])), 4),
                     "arcs": [arc],
                     "max_toggle_GHz": max_f, "toggle_steps": steps,
                     "max_vce_V": round(vmax, 4), "max_vce_device": where, "vce_V": per,
                     "bias_max_vce_V": round(bmax, 4), "bias_max_vce_device": bwhere,
                     "function_ok": ok})
    return recs


def _square_phase(t, dck, dq, qp, rises) -> tuple:
    """(CK->Q arc, swing) of the square-clock phase: per rising CK edge after the first
    SQUARE_SKIP, the delay from CK's differential crossing to Q's and Q_P's 10-90 % transition
    between the levels it settled at before and after (bench.edge_transition over the clock
    period); the swing, the least |Q_P - Q_N| where Q has settled, just before each of those
    edges and at the phase's end (bench.least_swing, as every cell's)."""
    ds, rf, settled = [], {1: [], -1: []}, []
    for tin in rises[SQUARE_SKIP:]:
        cin = [c for c, _ in bench.crossings(t, dck) if abs(c - tin) < design.SLEW_PS]
        cout = [(c, s) for c, s in bench.crossings(t, dq) if cin and cin[0] < c < cin[0] + SQUARE_PERIOD_PS / 2]
        if not (cin and cout):
            raise ngspice.SimError(f"no Q edge after the rising CK edge at {tin:.0f} ps of the square phase")
        ds.append(cout[0][0] - cin[0])
        rf[cout[0][1]].append(bench.edge_transition(t, qp, cin[0], SQUARE_PERIOD_PS))
        settled.append(_at(t, dq, tin - design.SLEW_PS))
    settled.append(_at(t, dq, SQUARE_CYCLES * SQUARE_PERIOD_PS - design.SLEW_PS))
    if not (rf[1] and rf[-1]):
        raise ngspice.SimError("the square phase gave Q edges of one direction only")
    arc = {"from": "CK", "to": "Q", "delay_ps": round(float(np.mean(ds)), 2),
           "rise_ps": round(float(np.mean(rf[1])), 2), "fall_ps": round(float(np.mean(rf[-1])), 2),
           "unate": "non_unate"}
    return arc, bench.least_swing(settled)


def _div_model(name, n, q0):
    """The committed model's Q before each of n rising CK edges, started in state q0."""
    events = {"CK": [(0.0, 0)]}
    times = []
    for k in range(n):
        t0 = 100.0 + 100.0 * k
        events["CK"] += [(t0, 0), (t0 + 1, 1), (t0 + 50, 1), (t0 + 51, 0)]
        times.append(t0 - 10.0)
    q = _model_samples(name, events, times)
    return q if q0 == q[0] else [1 - x for x in q]


# The latch keeps the kit's default solver: with `.option klu` its setup sweep (D and CK edges a
# fraction of a ps apart) died on more breakpoints (C-only netlists: 17 runs for 9 conditions where
# SPARSE needed 12), and on the RC netlist its operating point fails with KLU. The divider (a sine
# clock) runs with KLU: at typ 27 C 45 s instead of 112 s, every record the same to the last digit;
# a KLU deck that fails is run again with the default solver (ngspice.attempts).
def simulate(name, corners, temps, tag="lib", netlists="RC"):
    spec = get(name)
    dut, bias = sim.netlist(name, netlists), sim.netlist(sim.BIAS, netlists)     # sim.NETLISTS
    ngspice.check_corners(corners)

    def one(corner, T):
        wd = paths.BUILD / "sim" / name / f"{tag}_{corner}"
        run = f"bench_{bench._t(T)}"
        if spec.sequential == "latch":
            deck, info = latch_deck(name, corner, [T], dut, bias, tag)
            ngspice.run(deck, wd, run)
            model_q = _model_samples(name, info["events"], info["samples"])
            return latch_measure(name, corner, [T], wd, info, model_q)
        deck, info = div_deck(name, corner, [T], dut, bias, tag)
        ngspice.run(ngspice.klu_deck(deck), wd, run)
        return div_measure(name, corner, [T], wd, info)

    return [r for rs in sim.per_condition(one, corners, temps) for r in rs]
