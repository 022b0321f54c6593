"""Input pin capacitance: small-signal, at 1 GHz, of each input rail of an extracted cell in a
steady input state, the other inputs where this one controls the output (context()), the
largest over the states of the rail's own input (states()). The datasheet states it beside the
large-signal figure the Liberty carries (nldm.py: the charge over a switching edge, higher by
the base-emitter charge the switching pair moves). C = Im(I)/(2 pi f) of the rail's AC
source. VB comes from an ideal source at the value the bias cell gave in the cell's bench at the same condition (an AC
analysis has no use for the bias cell's loop, whose operating point failed to converge in
some states).

A closed latch (and a divider, in which one latch always holds) has two stable states and a
metastable one between; from scratch the operating point landed on either, or on the
metastable point (Q_P = Q_N, cml_latch_x1 slow 125 C), even with a .nodeset on every node.
So a clocked cell's state is set as the circuit sets it: a first run pushes a current into
Q_P (stored 1) or draws it out (stored 0) and releases it in a DC sweep down to zero, each
point starting from the last, and prints where Q_P comes to rest in each input state (a
forcing resistor stepped from 1 ohm to 1e12 ohm in one step left Q_P on the metastable point).
The capacitance run holds Q_P at that value through 1 ohm and 1 H: no DC current flows
(checked: below FORCE_LEAK_A), so the operating point is the free one, and at 1 GHz the
inductor's 6.3 Gohm leaves Q_P free. The larger capacitance over both stored states is kept."""
from .. import paths, spec, tech
from ..cells import get
from ..views import verilog
from . import bench, levels, ngspice, sim

F_AC = 1e9


FORCE_A = 1.5e-3        # A pushed into (stored 1) or drawn from (stored 0) Q_P, then released
FORCE_STEPS = 30        # in this many steps of the DC sweep
FORCE_LEAK_A = spec.get("pincap.hold_leak_max") * 1e-9   # the largest DC current the holding source may carry


def at_rest(leak_a) -> bool:
    """The holding source carried at most FORCE_LEAK_A at every probe, either sign (and it was
    read at all)."""
    leak_a = [abs(float(x)) for x in leak_a]
    return bool(leak_a) and max(leak_a) <= FORCE_LEAK_A


def states(spec, x):
    """The input states at which rail x is measured: both, except a divider's clock, measured
    at CK low only. At CK high the divider's master latch holds a state that nothing outside
    the cell sets before an operating point: holding Q_P does not reach it, and from scratch
    the operating point put the master against the held Q_P (385 uA through the holding
    source, cml_div2_x1 slow -40 C)."""
    return (0,) if (spec.sequential == "div2" and x == "CK") else (0, 1)


def context(name, spec, x) -> dict:
    """{other input: value}: where input x controls the output. A gate: the context its NLDM
    run toggles it in (bench.sensitizing of the Verilog model, the first such combination); the
    latch: D with CK high (transparent), CK with D low (the stored state decides whether CK
    moves Q: both stored states are measured); the divider: its clock alone."""
    if spec.sequential == "latch":
        return {"CK": 1} if x == "D" else {"D": 0}
    if spec.sequential:
        return {}
    ctx = bench.sensitizing(verilog.truth_table(name), spec.inputs, out=bench.true_output(spec))
    if x not in ctx:
        raise ValueError(f"{name}: input {x} controls the output in no state")
    return {xi: b for xi, b in zip(spec.inputs, ctx[x]) if xi != x}


def _key(x, pol, state):
    return f"{x.lower()}{pol.lower()}{state}"


def deck(name, corner, temps, dut, vb, stored=None, held=None):
    """The pin-capacitance deck. stored (0/1, clocked cells): with held=None, the run that
    finds where Q_P rests after release; with held = {key: V}, the capacitance run holding
    Q_P there."""
    spec = get(name)
    L = [f"* idring pin capacitance {name} corner {corner}",
         ngspice.model_lines(corner, mos=bool(spec.cmos_outputs)).rstrip(), ngspice.OPTIONS,
         # gmin 1e-14 (default 1e-12, a smaller leak across every junction): with the default,
         # the operating point of cml_aoi21_x1 with B1 high at 125 C failed ("timestep too small")
         ".option gmin=1e-14",
         f".include {dut.path}", f"VCC vcc 0 {tech.VCC}", f"VVB vb 0 dc {vb[temps[0]]}",
         *levels.source(corner, temps[0], spec.level)]
    if "VDD" in spec.supplies:
        L.append("VDD vdd 0 1.2")
    top = levels.HI                   # the inputs at the library's own levels (levels.py)
    conn = {"VCC": "vcc", "VEE": "0", "VB": "vb", "VDD": "vdd"}
    for x in spec.inputs:
        lx = x.lower()
        L += [f"VU_{lx} u_{lx} 0 dc 0",
              f"BP_{lx} {lx}_pd 0 V = v({top}) - v(swr)*(1 - v(u_{lx}))", f"VA_{lx}_p {lx}_p {lx}_pd dc 0 ac 0",
              f"BN_{lx} {lx}_nd 0 V = v({top}) - v(swr)*v(u_{lx})", f"VA_{lx}_n {lx}_n {lx}_nd dc 0 ac 0"]
        conn[f"{x}_P"], conn[f"{x}_N"] = f"{lx}_p", f"{lx}_n"
    for z in spec.outputs:
        conn[f"{z}_P"], conn[f"{z}_N"] = f"{z.lower()}_p", f"{z.lower()}_n"
    for z in spec.cmos_outputs:
        conn[z] = z.lower()
    L.append(bench.instance("xdut", dut, {k: v for k, v in conn.items() if k in dut.sub.ports}))
    qp = f"{spec.outputs[0].lower()}_p" if spec.outputs else ""
    if stored is not None and held is None:     # Q_P pushed up (1) or pulled down (0), released
        L.append(f"IF 0 {qp} dc 0")
    if held is not None:                        # Q_P held where it came to rest
        L += [f"VF qf 0 dc {tech.VCC}", f"RF {qp} qm 1", "LF qm qf 1"]
    C = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for T in temps:
        C += [f"set temp = {T}", f"alter VVB dc = {vb[T]}", *levels.alter(corner, T, spec.level)]
        for x, pol, state in _keys(spec):
            k, src = _key(x, pol, state), f"VA_{x.lower()}_{pol.lower()}"
            ctx = context(name, spec, x)
            C += [f"alter VU_{o.lower()} dc = {v}" for o, v in ctx.items()]
            C += [f"alter VU_{x.lower()} dc = {state}"]
            if stored is not None and held is None:
                i0 = FORCE_A if stored else -FORCE_A
                C += [f"dc IF {i0:g} 0 {-i0 / FORCE_STEPS:g}",
                      f"let q_{k} = v({qp})[length(v({qp}))-1]", f"print q_{k}", "destroy all"]
            else:
                if held is not None:
                    C += [f"alter VF dc = {held[k]:.10g}", "op", f"let i_{k} = i(VF)", f"print i_{k}",
                          "destroy all"]
                C += [f"alter {src} acmag = 1", f"ac lin 1 {F_AC:g} {F_AC:g}",
                      f"let c_{k} = imag({src}#branch)/(2*pi*{F_AC:g})",
                      f"print c_{k}", f"alter {src} acmag = 0", "destroy all"]
            C += [f"alter VU_{x.lower()} dc = 0"] + [f"alter VU_{o.lower()} dc = 0" for o in ctx]
    C += ["quit", ".endc", ".end"]
    return "\n".join(L + C) + "\n"


def _values(log, prefix, n, what):
    import re
    v = [float(x) for x in re.findall(rf"^{prefix}_\w+ = (\S+)", log, re.M)]
    if len(v) != n:
        raise ngspice.SimError(f"{len(v)} of {n} {what}")
    return v


def _keys(spec):
    return [(x, pol, st) for x in spec.inputs for pol in "PN" for st in states(spec, x)]


def _workdir(name, corner, T):
    return paths.BUILD / "sim" / name / f"pincap_{corner}_{bench._t(T)}"


def rest_values(name, corner, T, vb: dict, stored: int) -> dict:
    """{key: V}: where Q_P of a clocked cell comes to rest in each input state, stored 0 or 1."""
    spec, dut = get(name), sim.netlist(name)
    d = deck(name, corner, [T], dut, vb, stored)
    log = ngspice.run(d, _workdir(name, corner, T), f"release_q{stored}")
    q = _values(log, "q", len(_keys(spec)), f"rest values of Q_P ({name} {corner} {T} C)")
    return {_key(*k): v for k, v in zip(_keys(spec), q)}


def capacitances(name, corner, T, vb: dict, stored=None, held=None, run_name=None):
    """(fF per key in _keys order, DC current of the source holding Q_P per key or None)."""
    spec, dut = get(name), sim.netlist(name)
    d = deck(name, corner, [T], dut, vb, stored, held)
    run_name = run_name or ("pincap" if stored is None else f"pincap_q{stored}")
    # KLU for the combinational cells (cml_nor6_x1 typ 27 C: 14 s instead of 35 s, every
    # capacitance the same to 8 digits; a KLU deck that fails is run again with the default
    # solver); the clocked cells' stored states keep the default: a latch's operating point failed
    # with KLU
    log = ngspice.run(ngspice.klu_deck(d) if stored is None else d, _workdir(name, corner, T), run_name)
    n = len(_keys(spec))
    vals = [abs(v) * 1e15 for v in _values(log, "c", n, f"pin capacitances ({name} {corner} {T} C)")]
    leak = _values(log, "i", n, f"holding currents ({name} {corner} {T} C)") if held else None
    return vals, leak


def larger_of_stored(stored0: list, stored1: list) -> list:
    """Per key, the larger capacitance of a clocked cell's two stored states."""
    if len(stored0) != len(stored1) or not stored0:
        raise ValueError(f"stored states measured {len(stored0)} and {len(stored1)} capacitances")
    return [max(a, b) for a, b in zip(stored0, stored1)]


def largest_per_rail(keys: list, vals: list) -> dict:
    """{"X_P": fF}: each rail's largest capacitance over what it was measured in (keys
    (input, polarity, anything): _keys' input states here, nldm.py's edges and input transitions)."""
    if len(keys) != len(vals) or not keys:
        raise ValueError(f"{len(vals)} capacitances for {len(keys)} measurements")
    caps = {}
    for (x, pol, _), v in zip(keys, vals):
        k = f"{x}_{pol}"
        caps[k] = v if k not in caps else max(caps[k], v)
    return caps


def measure(name, corners, temps, vb: dict) -> dict:
    """{corner: {temp: {rail: fF}}}; vb = {corner: {temp: VB in V}} from the cell's bench.
    One run per temperature: continuing from the -40 C solution, the first operating point at
    27 C failed ("timestep too small") where a fresh run at 27 C converged."""
    spec = get(name)
    sim.netlist(name)           # extract once, before the conditions run in parallel

    def run(corner, T, stored):
        if stored is None:
            return capacitances(name, corner, T, vb[corner])[0]
        vals, leak = capacitances(name, corner, T, vb[corner], stored,
                                  rest_values(name, corner, T, vb[corner], stored))
        if not at_rest(leak):
            raise ngspice.SimError(f"{name} {corner} {T} C stored {stored}: Q_P held with "
                                   f"{max(map(abs, leak)):.3g} A, not at rest")
        return vals

    def one(corner, T):
        if spec.sequential:
            vals = larger_of_stored(run(corner, T, 0), run(corner, T, 1))
        else:
            vals = run(corner, T, None)
        return corner, T, {k: round(v, 3) for k, v in largest_per_rail(_keys(spec), vals).items()}

    out = {}
    for corner, T, caps in sim.per_condition(one, corners, temps):
        out.setdefault(corner, {})[T] = caps
    return out
