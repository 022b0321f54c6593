"""Damaged copies for the simulation checks: each must make its check fail.

- ptat_removed(): the bias cell with A2 = A1 (Q2 Nx = 1): the ln(A2/A1)*VT term is gone, so
  the tail current and the swing no longer track temperature (they collapse).
- crossed_pair(cell): the extracted netlist with one input pair's polarity crossed.
- wrong_model(cell): the Verilog model with its output inverted.
"""
import re
from pathlib import Path

from .. import design, paths
from ..cells import cml_bias, get
from . import bench, extract, sim

FAULTS = paths.BUILD / "faults"


def ptat_removed() -> bench.Netlist:
    spec = cml_bias.NO_PTAT
    gds = spec.draw(spec).save(FAULTS / f"{spec.name}.gds")
    cdl = get("cml_bias").schematic.read_text()
    cdl = cdl.replace(".SUBCKT cml_bias ", f".SUBCKT {spec.name} ")
    cdl, n = re.subn(rf"Nx={design.BIAS_NX2}\b", f"Nx={design.BIAS_NX1}", cdl)
    assert n == 1, "the bias schematic's A2 device was not found"
    p = FAULTS / f"{spec.name}.cdl"
    p.write_text(cdl)
    return bench.load(spec.name, extract.extract(spec.name, gds, p))


def crossed_pair(cell: str, pin: str = "A") -> bench.Netlist:
    src = sim.netlist(cell)
    text = src.path.read_text()
    head, body = text.split("\n.SUBCKT", 1)
    sub, rest = body.split("\n", 1)
    a, b = f"{pin}_P", f"{pin}_N"
    rest = re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, rest)   # devices only
    out = FAULTS / f"{cell}_crossed_{pin}.pex.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(head + "\n.SUBCKT" + sub + "\n" + rest)
    return bench.load(cell, out)


def wrong_model(cell: str) -> Path:
    from ..views import verilog
    text = verilog.path(cell).read_text()
    text2 = re.sub(r"assign (\w+)_P = (.*);", r"assign \1_P = ~(\2);", text, count=1)
    assert text2 != text
    out = FAULTS / f"{cell}_wrong_model.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text2)
    return out


# --- schematic- and layout-level faults of a multi-input cell --------------------------------
def schematic_netlist(cdl: Path, name: str) -> bench.Netlist:
    """A hand-written CDL as an ngspice subcircuit (kit device subcircuits), to simulate a
    schematic in the same bench as an extracted netlist."""
    out = []
    for ln in Path(cdl).read_text().splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0][0] in "QqRr" and not tok[0].startswith("."):
            out.append("X" + ln)
        else:
            out.append(ln)
    p = FAULTS / f"{name}.sch.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(out) + "\n")
    return bench.load(name, p)


def swap_pins_in_schematic(cell: str, a: str, b: str) -> Path:
    """The schematic with input pairs a and b exchanged on the devices (ports kept)."""
    text = get(cell).schematic.read_text()
    m = {f"{a}_P": f"{b}_P", f"{a}_N": f"{b}_N", f"{b}_P": f"{a}_P", f"{b}_N": f"{a}_N"}
    lines = []
    for ln in text.splitlines():
        if ln.strip() and not ln.startswith(("*", ".")):
            ln = re.sub(r"\b(" + "|".join(m) + r")\b", lambda x: m[x.group(1)], ln)
        lines.append(ln)
    out = FAULTS / f"{cell}_swapped_{a}_{b}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def swap_pins_in_layout(cell: str, a: str, b: str) -> Path:
    """The layout with the labels of input pairs a and b exchanged (what a wrong pin
    assignment in the generator would produce)."""
    import klayout.db as kdb
    from ..cells import build as cbuild
    ly = cbuild.read(cell)
    m = {f"{a}_P": f"{b}_P", f"{a}_N": f"{b}_N", f"{b}_P": f"{a}_P", f"{b}_N": f"{a}_N"}
    n = 0
    for li in ly.layer_indexes():
        for sh in list(ly.cell(cell).shapes(li).each()):
            if sh.is_text() and sh.text_string in m:
                sh.text_string = m[sh.text_string]
                n += 1
    assert n >= 4, f"{cell}: pins {a}/{b} not found"
    out = FAULTS / f"{cell}_swapped_{a}_{b}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def cut_inner_node(cell: str, left: str, right: str) -> Path:
    """The layout with the emitter strap between HBTs `left` and `right` cut by a 0.5 um slot
    (an inner node of the cell split in two)."""
    import klayout.db as kdb
    from ..cells import build as cbuild, stack
    spans = stack.row_spans(stack.circuit_of(get(cell)))
    xm = (spans[left][0] + spans[right][0]) / 2
    from ..cells import bjt
    ly = cbuild.read(cell)
    top = ly.cell(cell)
    li = ly.layer(*tech_layer("Metal2"))
    slot = kdb.Region(kdb.DBox(xm - 0.25, bjt.EMITTER_BAND[0] - 0.1, xm + 0.25, bjt.EMITTER_BAND[1] + 0.1).to_itype(ly.dbu))
    m2 = kdb.Region(top.shapes(li))
    if (m2 & slot).is_empty():
        raise ValueError(f"{cell}: no Metal2 between {left} and {right} to cut")
    top.shapes(li).clear()
    top.shapes(li).insert(m2 - slot)
    out = FAULTS / f"{cell}_cut_{left}_{right}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def tech_layer(name):
    from .. import tech
    return tech.LAYERS[name]
