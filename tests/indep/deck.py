"""The independent bench's own ngspice deck writer. It shares with idring only the extracted
netlists (idring.charact.sim.netlist), the model lines, the levels record and the runner; every
source, load, probe and analysis line is written here.

Each input pair is an ideal differential source between the library's levels at the condition:
X_P = H - S*(1 - u), X_N = H - S*u, u a unit programme whose ramps take slew/0.8 (10-90 % of the
pair takes the slew). Each timed input rail is fed through a 0 V source (its current, for the
charge it takes); the DUT has its own VCC source (its static current), the bias cell its own."""
from dataclasses import dataclass, field

from idring.charact import levels, ngspice, sim

# rshunt: the library's own solver aid (1e12 ohm, 3 pA at 3.3 V from every node), written the same
# way so the runner's retries (noopiter, smaller maximum steps) apply to these decks too.
SHUNT = ".option rshunt=1e12"
VCC, VDD = 3.3, 1.2
BIAS = "cml_bias"


@dataclass
class Programme:
    """What a deck does: per input, its unit steps [(mid-point ps, 0 or 1)] and its value at t = 0;
    the pins whose rail currents are probed; the run's length."""
    slew_ps: float
    stop_ps: float
    start: dict                               # input -> 0/1 at t = 0
    edges: dict = field(default_factory=dict)  # input -> [(mid ps, new value)]
    probed: tuple = ()                        # inputs whose two rails carry a 0 V probe
    step_ps: float = 0.25

    def ramp(self) -> float:
        return self.slew_ps / 0.8

    def pwl(self, x: str) -> str:
        """PWL of input x's unit programme: each step a ramp of slew/0.8 centred on its mid-point."""
        v, pts = self.start[x], [(0.0, self.start[x])]
        for mid, new in sorted(self.edges.get(x, [])):
            if new == v:
                continue
            pts += [(mid - self.ramp() / 2, v), (mid + self.ramp() / 2, new)]
            v = new
        return " ".join(f"{t * 1e-12:.15g} {u:g}" for t, u in pts)


def instance(name: str, nl, conn: dict) -> str:
    """X line of an extracted netlist with its ports connected by name."""
    missing = [p for p in nl.sub.ports if p not in conn]
    if missing:
        raise ValueError(f"{nl.name}: ports {missing} not connected")
    return f"{name} {' '.join(conn[p] for p in nl.sub.ports)} {nl.sub.name}"


def input_lines(x: str, prog: Programme) -> list:
    """The source of input pair x on nodes x_p/x_n (through 0 V probes vi<x>p/vi<x>n when probed)."""
    n = x.lower()
    direct = x not in prog.probed
    p, q = (f"{n}_p", f"{n}_n") if direct else (f"{n}_ps", f"{n}_ns")
    out = [f"VU{n} u{n} 0 PWL({prog.pwl(x)})",
           f"B{n}p {p} 0 V = v(lhi) - v(lsw)*(1 - v(u{n}))",
           f"B{n}n {q} 0 V = v(lhi) - v(lsw)*v(u{n})"]
    if not direct:
        out += [f"VI{n}p {n}_ps {n}_p 0", f"VI{n}n {n}_ns {n}_n 0"]
    return out


def cmos_input_lines(x: str, prog: Programme) -> list:
    """A single-ended CMOS input x on node x: VDD times its unit programme, through the 0 V probe
    vi<x> when probed."""
    n = x.lower()
    out = [f"VU{n} u{n} 0 PWL({prog.pwl(x)})",
           f"B{n} {n if x not in prog.probed else n + '_s'} 0 V = {VDD:g}*v(u{n})"]
    if x in prog.probed:
        out.append(f"VI{n} {n}_s {n} 0")
    return out


def tran_line(step: float, stop: float) -> str:
    """The runner's retry form `tran <step>p <stop>p 0 <max>p`; the stop time off the print grid."""
    return f"tran {step:g}p {stop + 0.37 * step:.3f}p 0 {0.9 * step:g}p"


def write(cell, corner: str, temp: float, prog: Programme, loads: dict, vectors: list,
          dut=None, bias=None, fanout: dict | None = None) -> str:
    """The deck: models, the DUT and the bias cell (extracted), the library-level sources, a
    linear capacitor (fF) to ground on each output in `loads`, the transient, wrdata of `vectors`
    to tran.txt. `cell` is an idring.cells spec. `fanout`: a second copy of the DUT as the load,
    its ports connected by name (ports it leaves out: the DUT's own nodes of that name)."""
    dut = dut or sim.netlist(cell.name)
    bias = bias or sim.netlist(BIAS)
    lev = levels.measure(corner, temp, cell.level)
    conn = {"VCC": "vccd", "VEE": "0", "VB": "vb", "VDD": "vdd"}
    for x in cell.inputs:
        conn.update({f"{x}_P": f"{x.lower()}_p", f"{x}_N": f"{x.lower()}_n"})
    for x in cell.cmos_inputs:
        conn[x] = x.lower()
    for o in loads:
        conn[o] = o.lower()
    L = [f"* independent Liberty bench: {cell.name} {corner} {temp:g} C",
         ngspice.model_lines(corner, mos=bool(cell.cmos_outputs or cell.cmos_inputs)).rstrip(), SHUNT,
         f".temp {temp:g}", f".include {dut.path}", f".include {bias.path}",
         f"VCCD vccd 0 {VCC}", f"VCCB vccb 0 {VCC}",
         instance("xbias", bias, {"VCC": "vccb", "VEE": "0", "VB": "vb"}),
         ".nodeset v(vb)=1.18",       # the bias loop's start: away from its zero-current solution
         f"VLHI lhi 0 dc {lev['high_V']:.6f}", f"VLSW lsw 0 dc {lev['swing_V']:.6f}"]
    if cell.supplies:
        L.append(f"VDDD vdd 0 {VDD}")
    for x in cell.inputs:
        L += input_lines(x, prog)
    for x in cell.cmos_inputs:
        L += cmos_input_lines(x, prog)
    L.append(instance("xdut", dut, conn))
    if fanout:
        L.append(instance("xfo", dut, {**conn, **fanout}))
    L += [f"CL{o.lower()} {o.lower()} 0 {c:g}f" for o, c in loads.items() if c]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          tran_line(prog.step_ps, prog.stop_ps), f"wrdata tran.txt {' '.join(vectors)}",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def vectors(cell, prog: Programme, loads: dict) -> list:
    """What every deck writes: the input pairs, the outputs, the probes, the supply currents."""
    v = [f"v({x.lower()}_{s})" for x in cell.inputs for s in "pn"] + [f"v({x.lower()})" for x in cell.cmos_inputs]
    v += [f"v({o.lower()})" for o in loads]
    v += [f"i(vi{x.lower()}{s})" for x in prog.probed for s in (("",) if x in cell.cmos_inputs else "pn")]
    v += ["i(vccd)", "i(vccb)"] + (["i(vddd)"] if cell.supplies else [])
    return v
