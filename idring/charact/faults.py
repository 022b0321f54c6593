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
