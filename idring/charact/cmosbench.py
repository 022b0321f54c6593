"""The CML-to-CMOS bench: the extracted cml2cmos_x1, its input from the library's CML source,
VDD = 1.2 V, its output Z loaded by the input of the kit's sg13g2_io output pad (the largest
c2p capacitance in the kit's typical Liberty, read from the file).

Per corner and temperature: the operating point for A = 0 and 1 (Z must sit within 10 % of the
rails), a transient at stepped frequencies (Z must make one full-swing edge pair per input
period: the highest passing step is the converter's rate), delays A->Z and Z's 10-90 % times
at the first step, the worst npn13G2 Vce of the cell and of its bias cell, and the highest
voltage any 1.2 V device's node sees.
"""
import re
from pathlib import Path

import numpy as np

from .. import design, kit, paths, spec, tech
from . import bench, levels, limits, ngspice, sim

VDD = tech.VDD
LOW, HIGH = (f * VDD for f in spec.floats("cmos.logic_levels"))   # docs/spec.md 4.2
FREQS_MHZ = [200, 400, 800, 1600]
CYCLES, CHECK = 6, 3
# Print (and maximum) step: the converter's output edges take 100-300 ps, and on them the error
# control sets a finer step itself; the maximum only bounds the flat stretches between. Against
# 2 ps at typ 27 C: A->Z 665.1 ps (665.3), rise/fall within 0.5 ps, the same rate steps, the
# transient Vce peak 1.318 V (1.335: coarser samples catch less of it; the limit is 1.6 V); 5 ps
# and 10 ps give the same records at typ 27 C, and at slow 125 C within 0.3 ps. A sixth of the
# run time of 2 ps (its 56 ns transient held 31,000 points).
def level(v: float):
    """1 above cmos.logic_levels' high fraction of VDD, 0 below its low one, None between."""
    return 1 if v > HIGH else 0 if v < LOW else None


def rate_step_ok(rises: int, z_min: float, z_max: float) -> bool:
    """A rate step passes when Z rose once a period over the CHECK periods and reached both levels."""
    return rises == CHECK and level(z_min) == 0 and level(z_max) == 1


STEP_PS = 10.0
LV_NODES = ("out", "outb", "g")            # internal nodes on 1.2 V gates (schematic names)


def pad_load_f() -> float:
    """Largest c2p input capacitance of the kit's IO output pads (typical Liberty), in F."""
    lib = kit.kit_path("libs.ref", "sg13g2_io", "lib", "sg13g2_io_typ_1p2V_3p3V_25C.lib").read_text()
    caps = [float(m.group(1)) for m in re.finditer(r"pin \(c2p\) \{[^}]*?\bcapacitance : ([0-9.eE+-]+);", lib)]
    if not caps:
        raise RuntimeError("no c2p pin capacitance in the kit's IO Liberty")
    unit = 1e-12 if "capacitive_load_unit (1,pf)" in lib.replace(" ", "").replace("(1,pf)", "(1,pf)") else 1e-12
    return max(caps) * unit


def deck(corner, temps, dut, bias, c_load):
    conn = {"VCC": "vcc_dut", "VEE": "0", "VB": "vb", "VDD": "vdd", "A_P": "a_p", "A_N": "a_n", "Z": "z"}
    t, pts, bounds, ph = 0.0, [(0.0, 0.0)], [], 0.0
    for f in FREQS_MHZ:
        per = 1e6 / f                                    # ps
        bounds.append((f, t, t + CYCLES * per))
        t += CYCLES * per
    # square input with the library slew: unit step per half period
    ramp = design.SLEW_PS / 0.8
    ev = [(0.0, 0.0)]
    for f, a, b in bounds:
        per = 1e6 / f
        for k in range(CYCLES):
            t0 = a + k * per + per / 4
            ev += [(t0, 0), (t0 + ramp, 1), (t0 + per / 2, 1), (t0 + per / 2 + ramp, 0)]
    t_end = bounds[-1][2]
    L = [f"* idring cml2cmos bench, corner {corner}", ngspice.model_lines(corner, mos=True).rstrip(),
         ngspice.OPTIONS, f".include {dut.path}", f".include {bias.path}",
         f"VCC vcc 0 {tech.VCC}", "VMD vcc vcc_dut 0", f"VDD vdd 0 {VDD}",
         bench.instance("xbias", bias, {"VCC": "vcc", "VEE": "0", "VB": "vb"}),
         bench.instance("xdut", dut, conn), f"CPAD z 0 {c_load:.4g}",
         ngspice.nodeset_vb(), *levels.source(corner, temps[0]),       # the library's CML levels
         f"VU u 0 dc 0 pwl({ngspice.pwl(ev)})",
         f"BP a_p 0 V = v({levels.HI}) - v({levels.SW})*(1 - v(u))", f"BN a_n 0 V = v({levels.HI}) - v({levels.SW})*v(u)"]
    devs = bench.device_nodes(dut, "xdut", conn)
    bdevs = bench.device_nodes(bias, "xbias", {"VCC": "vcc", "VEE": "0", "VB": "vb"})
    nodes = sorted({x for _, c, e, _ in devs + bdevs for x in (c, e) if x != "0"})
    lv = [f"xdut.{n}" for n in _lv_internal(dut)]
    vecs = " ".join(f"v({x})" for x in dict.fromkeys(["a_p", "a_n", "z", "vb"] + nodes + lv)) + " i(vmd) i(vdd)"
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for T in temps:
        C += [f"set temp = {T}", *levels.alter(corner, T)]
        for k, v in enumerate((0, 1)):
            C += [f"alter VU dc = {v}", "op", f"wrdata dc_{bench._t(T)}_{k}.txt {vecs}"]
        C += ["alter VU dc = 0", ngspice.tran(STEP_PS, t_end), f"wrdata tran_{bench._t(T)}.txt {vecs}", "destroy all"]
    C += ["quit", ".endc", ".end"]
    return "\n".join(L + C) + "\n", {"devices": devs, "bias_devices": bdevs, "bounds": bounds, "lv": lv}


def _lv_internal(dut) -> list:
    """Extracted names of the internal nodes that drive 1.2 V gates (nets on lv_nmos/lv_pmos
    gates that are not ports): their highest voltage is the 1.2 V devices' stress."""
    out = set()
    for _, nodes, model, _ in dut.sub.devices:
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            for n in nodes[:3]:
                if n not in dut.sub.ports:
                    out.add(n.lower())
    return sorted(out)


def highest_node_voltage(run_nodes: list) -> float:
    """The highest voltage reached by any (run, node) pair (DC states and transient): the
    stress on the 1.2 V devices those nodes drive."""
    if not run_nodes:
        raise ValueError("no node to take a highest voltage from")
    return max(float(np.max(d[f"v({n})"])) for d, n in run_nodes)


def simulate(name, corners, temps, tag="lib", netlists="RC"):
    dut, bias = sim.netlist(name, netlists), sim.netlist(sim.BIAS, netlists)     # sim.NETLISTS
    c_load = pad_load_f()
    from ..views import verilog
    model = verilog.truth_table(name)

    def run(corner, T):
        wd = paths.BUILD / "sim" / name / f"{tag}_{corner}"
        d, info = deck(corner, [T], dut, bias, c_load)
        ngspice.run(d, wd, f"bench_{bench._t(T)}", tries=ngspice.converter_attempts(d))
        return corner, T, wd, info

    recs = []
    for corner, T, wd, info in sim.per_condition(run, corners, temps):
        dcs = [ngspice.read_wrdata(wd / f"dc_{bench._t(T)}_{k}.txt") for k in (0, 1)]
        tr = ngspice.read_wrdata(wd / f"tran_{bench._t(T)}.txt")
        z0, z1 = float(dcs[0]["v(z)"][0]), float(dcs[1]["v(z)"][0])
        # function: each DC state's Z (within 10 % of a rail) against the Verilog model's
        got = [level(z) for z in (z0, z1)]
        ok = got == [model[(0,)]["Z"], model[(1,)]["Z"]]
        t = tr["time"] * 1e12
        z = tr["v(z)"]
        du = tr["v(a_p)"] - tr["v(a_n)"]
        steps = []
        for f, a, b in info["bounds"]:
            per = 1e6 / f
            m = (t >= b - CHECK * per) & (t <= b)
            ups = [c for c, s in bench.crossings(t[m], z[m], VDD / 2) if s > 0]
            good = rate_step_ok(len(ups), float(np.min(z[m])), float(np.max(z[m])))
            steps.append({"f_MHz": f, "z_rises": len(ups), "ok": bool(good)})
        rate = limits.highest_passing(steps, "f_MHz")
        f0, a, b = info["bounds"][0]
        m = (t >= a) & (t <= b)
        cin = bench.crossings(t[m], du[m])
        cz = bench.crossings(t[m], z[m], VDD / 2)
        ds = {1: [], -1: []}
        for c, s in cin:
            nxt = [x for x, d in cz if x > c and d == s]
            if nxt and nxt[0] - c < 0.5e6 / f0:
                ds[s].append(nxt[0] - c)
        rise = bench.transition_time(t, z, a, 0.0, VDD, True)
        fall = bench.transition_time(t, z, a, 0.0, VDD, False)
        labels = ["DC 0", "DC 1", "transient"]
        vmax, where, per = bench.max_vce(info["devices"], dcs + [tr], labels)
        bmax, bwhere, _ = bench.max_vce(info["bias_devices"], dcs + [tr], labels)
        lv_max = highest_node_voltage([(d, n) for d in dcs + [tr] for n in info["lv"]] + [(tr, "z")])
        # the static supply currents over the two DC input states (docs/spec.md liberty.leakage)
        tail, tail_max = bench.static_current(d["i(vmd)"][0] for d in dcs)
        vdd, vdd_max = bench.static_current(-d["i(vdd)"][0] for d in dcs)
        vdd_min = min(-float(d["i(vdd)"][0]) for d in dcs)     # the state that pushes most into VDD
        recs.append({"cell": name, "corner": corner, "temp_C": T, "netlist": "pex",
                     "swing_mV": round((z1 - z0) * 1e3, 1), "band_mV": None, "swing_VT": None,
                     "tail_uA": round(tail * 1e6, 1), "tail_uA_max": round(tail_max * 1e6, 1),
                     "vb_V": round(float(np.mean([d["v(vb)"][0] for d in dcs])), 4),
                     # current from the VDD source into the cell (negative: the clamp's bias flows
                     # into VDD)
                     "vdd_uA": round(vdd * 1e6, 1), "vdd_uA_max": round(vdd_max * 1e6, 1),
                     "vdd_uA_min": round(vdd_min * 1e6, 1),
                     "arcs": [{"from": "A", "to": "Z",
                               "delay_ps": round(float(np.mean(ds[1] + ds[-1])), 1) if ds[1] and ds[-1] else None,
                               "tpd_ps": [round(float(np.mean(ds[1])), 1) if ds[1] else None,
                                          round(float(np.mean(ds[-1])), 1) if ds[-1] else None],
                               "rise_ps": round(float(rise), 1), "fall_ps": round(float(fall), 1),
                               "unate": "positive"}],
                     "max_rate_MHz": rate, "rate_steps": steps, "c_load_fF": round(c_load * 1e15, 2),
                     "lv_max_V": round(lv_max, 3),
                     "max_vce_V": round(vmax, 4), "max_vce_device": where, "vce_V": per,
                     "bias_max_vce_V": round(bmax, 4), "bias_max_vce_device": bwhere,
                     "function_ok": bool(ok and steps[0]["ok"])})
    return recs
