"""Input pin capacitance: small-signal, at 1 GHz, of each input rail of an extracted cell in a
steady input state (the other inputs at their low level), the largest over both states of the
rail's own input. C = Im(I)/(2 pi f) of the rail's AC source."""
import math

from .. import design, paths, tech
from ..cells import get
from . import bench, ngspice, sim

F_AC = 1e9


def deck(name, corner, temps, dut, bias):
    spec = get(name)
    L = [f"* idring pin capacitance {name} corner {corner}",
         ngspice.model_lines(corner, mos=bool(spec.cmos_outputs)).rstrip(), ngspice.OPTIONS,
         f".include {dut.path}", f".include {bias.path}", f"VCC vcc 0 {tech.VCC}",
         bench.instance("xbias", bias, {"VCC": "vcc", "VEE": "0", "VB": "vb"}), ngspice.nodeset_vb(),
         "ISW 0 swr dc 1m", f"RSW swr 0 {design.SWING * 1e3:g} tc1={1 / design.T_NOM_K:.8g}"]
    if "VDD" in spec.supplies:
        L.append("VDD vdd 0 1.2")
    top = "vcc"
    if spec.level == 2:
        top = "nlev"
        L += ["XQLEV vcc vcc nlev 0 npn13G2 Nx=1", f"RLEV nlev 0 {(tech.VCC - 0.87) / design.ef_current(1):.0f}"]
    conn = {"VCC": "vcc", "VEE": "0", "VB": "vb", "VDD": "vdd"}
    rails = []
    for x in spec.inputs:
        lx = x.lower()
        L += [f"VU_{lx} u_{lx} 0 dc 0",
              f"BP_{lx} {lx}_pd 0 V = v({top}) - v(swr)*(1 - v(u_{lx}))", f"VA_{lx}_p {lx}_p {lx}_pd dc 0 ac 0",
              f"BN_{lx} {lx}_nd 0 V = v({top}) - v(swr)*v(u_{lx})", f"VA_{lx}_n {lx}_n {lx}_nd dc 0 ac 0"]
        conn[f"{x}_P"], conn[f"{x}_N"] = f"{lx}_p", f"{lx}_n"
        rails += [(x, "P"), (x, "N")]
    for z in spec.outputs:
        conn[f"{z}_P"], conn[f"{z}_N"] = f"{z.lower()}_p", f"{z.lower()}_n"
    for z in spec.cmos_outputs:
        conn[z] = z.lower()
    L.append(bench.instance("xdut", dut, {k: v for k, v in conn.items() if k in dut.sub.ports}))
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for T in temps:
        C.append(f"set temp = {T}")
        for x, pol in rails:
            for state in (0, 1):
                src = f"VA_{x.lower()}_{pol.lower()}"
                C += [f"alter VU_{x.lower()} dc = {state}", f"alter {src} acmag = 1",
                      f"ac lin 1 {F_AC:g} {F_AC:g}",
                      f"let c_{x.lower()}{pol.lower()}{state} = imag({src}#branch)/(2*pi*{F_AC:g})",
                      f"print c_{x.lower()}{pol.lower()}{state}", f"alter {src} acmag = 0",
                      f"alter VU_{x.lower()} dc = 0", "destroy all"]
    C += ["quit", ".endc", ".end"]
    return "\n".join(L + C) + "\n", rails


def measure(name, corners, temps) -> dict:
    """{corner: {temp: {rail: fF}}}"""
    import re
    dut, bias = sim.netlist(name), sim.netlist(sim.BIAS)
    out = {}
    for corner in corners:
        d, rails = deck(name, corner, temps, dut, bias)
        log = ngspice.run(d, paths.BUILD / "sim" / name / f"pincap_{corner}", "pincap")
        vals = [abs(float(v)) * 1e15 for v in re.findall(r"^c_\w+ = (\S+)", log, re.M)]
        k = 0
        out[corner] = {}
        for T in temps:
            caps = {}
            for x, pol in rails:
                caps[f"{x}_{pol}"] = round(max(vals[k], vals[k + 1]), 3)
                k += 2
            out[corner][T] = caps
    return out
