"""Input pin capacitance: small-signal, at 1 GHz, of each input rail of an extracted cell in a
steady input state (the other inputs at their low level), the largest over both states of the
rail's own input. C = Im(I)/(2 pi f) of the rail's AC source. VB comes from an ideal source at
the value the bias cell gave in the cell's bench at the same condition (an AC analysis has no
use for the bias cell's loop, whose operating point failed to converge in some states)."""
import math

from .. import design, paths, tech
from ..cells import get
from . import bench, ngspice, sim

F_AC = 1e9


def deck(name, corner, temps, dut, vb):
    spec = get(name)
    L = [f"* idring pin capacitance {name} corner {corner}",
         ngspice.model_lines(corner, mos=bool(spec.cmos_outputs)).rstrip(), ngspice.OPTIONS,
         # gmin 1e-14 (default 1e-12, a smaller leak across every junction): with the default,
         # the operating point of cml_aoi21_x1 with B1 high at 125 C failed ("timestep too small")
         ".option gmin=1e-14",
         f".include {dut.path}", f"VCC vcc 0 {tech.VCC}", f"VVB vb 0 dc {vb[temps[0]]}",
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
        C += [f"set temp = {T}", f"alter VVB dc = {vb[T]}"]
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


def measure(name, corners, temps, vb: dict) -> dict:
    """{corner: {temp: {rail: fF}}}; vb = {corner: {temp: VB in V}} from the cell's bench."""
    import re
    dut = sim.netlist(name)

    # one run per temperature: continuing from the -40 C solution, the first operating point
    # at 27 C failed ("timestep too small") where a fresh run at 27 C converged
    def one(corner, T):
        d, rails = deck(name, corner, [T], dut, vb[corner])
        log = ngspice.run(d, paths.BUILD / "sim" / name / f"pincap_{corner}_{bench._t(T)}", "pincap")
        vals = [abs(float(v)) * 1e15 for v in re.findall(r"^c_\w+ = (\S+)", log, re.M)]
        if len(vals) != 2 * len(rails):
            raise ngspice.SimError(f"{name} {corner} {T} C: {len(vals)} of {2 * len(rails)} pin capacitances")
        return corner, T, {f"{x}_{pol}": round(max(vals[2 * i], vals[2 * i + 1]), 3)
                           for i, (x, pol) in enumerate(rails)}

    out = {}
    for corner, T, caps in sim.per_condition(one, corners, temps):
        out.setdefault(corner, {})[T] = caps
    return out
