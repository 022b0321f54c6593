"""Circuit parts shared by the series-gated cells: level-shift chains, tails, loads."""
from .. import design
from .stack import Hbt, Load, Rvee


def chain(inp: str, drive: int, diode: bool = True) -> list:
    """Emitter-follower level shifter for one input rail `inp`.
    Nets: <rail>2 = one VBE below the input (EF emitter), <rail>3 = two below (diode emitter).
    Without the diode (an input already one VBE down, ECL), <rail>3 is the EF emitter itself,
    and the EF's collector is "vcm", one VBE below VCC (parts.vcc_minus_vbe), so that it sees one
    VBE rather than two."""
    r = inp.lower()
    w, l = design.ef_resistor(drive)
    if diode:
        return [Hbt(f"QF_{r}", 1, "VCC", inp, f"{r}2"), Hbt(f"QS_{r}", 1, f"{r}2", f"{r}2", f"{r}3"),
                Hbt(f"QI_{r}", 1, f"{r}3", "VB", f"{r}i"), Rvee(f"RI_{r}", w, l, f"{r}i")]
    return [Hbt(f"QF_{r}", 1, "vcm", inp, f"{r}3"), Hbt(f"QI_{r}", 1, f"{r}3", "VB", f"{r}i"),
            Rvee(f"RI_{r}", w, l, f"{r}i")]


def vcc_minus_vbe() -> list:
    """A diode from VCC: node "vcm" one VBE down, the collector supply of ECL input followers."""
    return [Hbt("QVD", 1, "VCC", "VCC", "vcm")]


def chains(inputs, drive: int, diode: bool = True) -> list:
    """Chains for both rails of each differential input (pin name X, or an internal pair x)."""
    out = []
    for x in inputs:
        for pol in ("P", "N"):
            out += chain(f"{x}_{pol}", drive, diode)
    return out


def tail(drive: int, c: str, tag: str = "") -> list:
    nx = design.drive_nx(drive)
    we, le = design.tail_resistor(drive)
    return [Hbt(f"QT{tag}", nx, c, "VB", f"nt{tag}"), Rvee(f"RE{tag}", we, le, f"nt{tag}")]


def loads(drive: int, *nets, tag: str = "") -> list:
    wl, ll = design.load_resistor(drive)
    return [Load(f"RL{tag}_{n.lower()}", wl, ll, n) for n in nets]


def bypass(drive: int, rail: str, n: int) -> list:
    """n series diodes hanging from output rail `rail`: nets <rail>d1 .. <rail>dn, each one VBE
    further down, for the collectors of transistors 1 .. n levels below the top."""
    r = rail.lower()
    nx = design.drive_nx(drive)
    nodes = [rail] + [f"{r}d{k}" for k in range(1, n + 1)]
    return [Hbt(f"QD_{r}{k}", nx, nodes[k - 1], nodes[k - 1], nodes[k]) for k in range(1, n + 1)]


def follower(inp: str, out: str, drive: int) -> list:
    """Emitter-follower output stage (ECL): `out` one VBE below collector node `inp`, pulled
    down by a diode and a current source (the diode keeps the source at 3.3 - 2 VBE - V_RE)."""
    r = out.lower()
    w, l = design.ef_resistor(drive)
    return [Hbt(f"QF_{r}", 1, "VCC", inp, out), Hbt(f"QS_{r}", 1, out, out, f"{r}3"),
            Hbt(f"QI_{r}", 1, f"{r}3", "VB", f"{r}i"), Rvee(f"RI_{r}", w, l, f"{r}i")]
