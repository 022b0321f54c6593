"""`idring bias sweep`: the extracted bias cell driving one extracted cml_buf_x1, swept
over temperature (ngspice `dc temp`), one session per corner.

Hand value of the tail current. The cell makes VB = VBE + (R2/R3)*ln(A2/A1)*VT, and a tail
with emitter resistor RE takes I = (VB - VBE)/RE, so
    I_hand = VT*ln(A2/A1)/R,   R = RE*R3/R2,
with the kit's nominal rppd values (CbResCalc) scaled by the corner's sheet resistance.
"""
import json
import math
from pathlib import Path

import numpy as np

from .. import design, devices, paths, runs
from . import bench, levels, ngspice, sim

LOAD = "cml_buf_x1"
RSH = {"typ": 260.0, "slow": 286.0, "fast": 234.0}   # rppd sheet resistance per corner (cornerRES.lib)


def r_eff(corner: str = "typ") -> float:
    r2 = devices.rppd_value(*design.BIAS_R2)
    r3 = devices.rppd_value(*design.BIAS_R3)
    re = devices.rppd_value(*design.tail_resistor(1))
    return re * r3 / r2 * RSH[corner] / RSH["typ"]


def hand_current(temp_c: float, corner: str = "typ") -> float:
    """VT*ln(A2/A1)/R in A."""
    return design.vt(temp_c) * math.log(design.BIAS_NX2 / design.BIAS_NX1) / r_eff(corner)


def deck(corner: str, temps: list, bias: bench.Netlist, load: bench.Netlist) -> str:
    lo, hi = min(temps), max(temps)
    step = (temps[1] - temps[0]) if len(temps) > 1 else 1.0
    vcc = 3.3
    conn = {"VCC": "vcc_dut", "VEE": "0", "VB": "vb", "A_P": "a_p", "A_N": "a_n", "Z_P": "z_p", "Z_N": "z_n"}
    L = [f"* idring bias sweep, corner {corner}", ngspice.model_lines(corner).rstrip(), ngspice.OPTIONS,
         f".include {bias.path}", f".include {load.path}",
         f"VCC vcc 0 {vcc}", "VMD vcc vcc_dut 0", "VMB vcc vcc_bias 0",
         bench.instance("xbias", bias, {"VCC": "vcc_bias", "VEE": "0", "VB": "vb"}),
         bench.instance("xdut", load, conn),
         # static input A = 1 from a copy of the buffer (a cell's own levels at every temperature)
         ngspice.nodeset_vb(), *levels.driver(load, "a"),
         ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
         f"dc temp {lo} {hi} {step}",
         "wrdata sweep.txt v(vb) v(z_p) v(z_n) i(vmd) i(vmb)", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def sweep(corners: list, temps: list, bias: bench.Netlist | None = None, tag: str = "lib") -> list:
    ngspice.check_corners(corners)
    if len(temps) > 2 and np.ptp(np.diff(temps)) > 1e-9:
        raise ValueError("bias sweep wants evenly spaced temperatures (lo:hi:step)")
    bias = bias or sim.netlist(sim.BIAS)
    load = sim.netlist(LOAD)

    def one(corner):
        wd = paths.BUILD / "sim" / "bias" / f"{tag}_{corner}"
        ngspice.run(deck(corner, temps, bias, load), wd, "sweep")
        d = ngspice.read_wrdata(wd / "sweep.txt")
        out = []
        for i, T in enumerate(d["v-sweep"] if "v-sweep" in d else d["temp-sweep"]):
            T = float(round(T, 6))
            sw = float(d["v(z_p)"][i] - d["v(z_n)"][i])
            out.append({"corner": corner, "temp_C": T, "tail_uA": round(float(d["i(vmd)"][i]) * 1e6, 1),
                        "hand_uA": round(hand_current(T, corner) * 1e6, 1),
                        "swing_mV": round(sw * 1e3, 1), "swing_VT": round(sw / design.vt(T), 2),
                        "band_mV": design.band_mv(T), "vb_V": round(float(d["v(vb)"][i]), 4),
                        # the bias cell's own current (its reference branches), not the tails'
                        "bias_uA": round(float(d["i(vmb)"][i]) * 1e6, 1)})
        return out

    with runs.Pool(max_workers=len(corners)) as ex:
        return [r for rs in ex.map(one, corners) for r in rs]


def supply(corners: list, temps: list) -> dict:
    """{corner: {T: record}}: the bias cell's own VCC current at each condition (one cml_buf_x1
    tail and its driver's on VB, as in the sweep; a tail's base current is under 1 % of the
    cell's), as a record the Liberty writer reads (tail_uA_max, liberty.leakage_mW): the bias
    cell draws it whatever the logic does, so its largest is its only value."""
    out = {}
    for T in temps:           # one run per temperature: the table's temperatures are not evenly spaced
        for r in sweep(corners, [float(T)], tag=f"supply_{'m' if T < 0 else ''}{abs(T):g}"):
            out.setdefault(r["corner"], {})[float(T)] = {
                "cell": sim.BIAS, "corner": r["corner"], "temp_C": float(T), "tail_uA": r["bias_uA"],
                "tail_uA_max": r["bias_uA"], "vb_V": r["vb_V"]}
    return out


def save(recs: list, path: Path = paths.BUILD / "sim" / "bias.json") -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(recs, indent=1))
    tmp.replace(path)
    return path


def table_text(recs: list) -> str:
    lines = [f"{'corner':6s} {'T/C':>6s} {'tail uA':>8s} {'hand uA':>8s} {'meas/hand':>9s} "
             f"{'swing mV':>9s} {'/VT':>6s} {'band mV':>15s} {'VB V':>7s}"]
    for r in recs:
        lines.append(f"{r['corner']:6s} {r['temp_C']:6.1f} {r['tail_uA']:8.1f} {r['hand_uA']:8.1f} "
                     f"{r['tail_uA'] / r['hand_uA']:9.3f} {r['swing_mV']:9.1f} {r['swing_VT']:6.2f} "
                     f"{str(r['band_mV']):>15s} {r['vb_V']:7.4f}")
    return "\n".join(lines)
