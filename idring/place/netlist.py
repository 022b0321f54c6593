"""The structure's netlist, written from its YAML alone (never derived from the layout): the
library cells' hand-written CDLs, then the structure's subcircuit with one line per instance.

Each instance line lists its nets in the cell definition's pin order (CellSpec.pins), the order
the LVS verdict holds every schematic's .SUBCKT line to (signoff/lvs.py).

The bias cells the rule adds are here too, because the rule reads only the case: one cml_bias
per BIAS_GATES_PER_CELL x1 tails (bias.py). cml_fill has no devices (KLayout's LVS drops such a
circuit), so it has no line; no cml_tap is placed (placer.py).
"""
from pathlib import Path

from .. import cells
from . import bias
from .case import Case

SUPPLIES = ("VB", "VCC", "VEE")


def support_instances(case: Case) -> list:
    """[(instance, cell)] the rules add: the bias cells."""
    units = sum(bias.tail_units(c) for c in case.cells.values())
    return [(f"bias{k}", "cml_bias") for k in range(bias.bias_cells(units))]


def ports(case: Case) -> list:
    return [f"{p}_{s}" for p in case.inputs + case.outputs for s in ("P", "N")] + ["VCC", "VEE"]


def pin_nets(case: Case, inst: str) -> dict:
    """{cell pin: structure net} of one instance, every pin of the cell."""
    spec = cells.get(case.cells[inst]) if inst in case.cells else None
    nets = {}
    if spec is not None:
        for pin in spec.inputs + spec.outputs:
            n = case.net_of(inst, pin)
            nets[f"{pin}_P"], nets[f"{pin}_N"] = f"{n}_P", f"{n}_N"
    for s in SUPPLIES:
        nets[s] = s
    return nets


def instances(case: Case) -> list:
    """[(instance, cell)] every instance with devices: the case's, then the rules'."""
    return list(case.cells.items()) + support_instances(case)


def cdl(case: Case) -> str:
    used = []
    for _, c in instances(case):
        if c not in used:
            used.append(c)
    src = case.path.as_posix() if case.path else "<case>"
    L = [f"* {case.name}: written by idring/place/netlist.py from {src}; never derived from the layout.",
         "* The library cells' own schematics (schematics/<cell>.cdl), then the structure.", ""]
    for c in used:
        L.append(cells.get(c).schematic.read_text().rstrip())
        L.append("")
    L.append(f".SUBCKT {case.name} {' '.join(ports(case))}")
    for inst, c in instances(case):
        nets = pin_nets(case, inst)
        L.append(f"X{inst} {' '.join(nets[p] for p in cells.get(c).pins)} {c}")
    L += [".ENDS", ""]
    return "\n".join(L)


def write(case: Case, path: Path) -> Path:
    from ..paths import write_text
    return write_text(path, cdl(case))
