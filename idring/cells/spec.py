"""A cell definition: one record that feeds the layout, schematic check and later views.

Its pin order (CellSpec.pins) is the one every netlist writer and view uses; the schematic's
.SUBCKT line must list the same pins in the same order (the LVS verdict compares them,
signoff/lvs.py), because a netlist that instantiates the cell connects by position."""
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from ..paths import SCHEMATICS


def logical_lines(text: str) -> list:
    """The lines of a SPICE/CDL text with `+` continuations joined to the line they continue."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_subckts(text: str) -> dict:
    """{subcircuit name: (pins, device lines as token lists)} of a CDL text. ValueError when a
    .SUBCKT line names no subcircuit or carries a parameter (name=value) among its pins, a pin
    is listed twice, a subcircuit is defined twice, or one is not closed by .ENDS before the
    next .SUBCKT or the end of the text: such a header cannot be read as a pin order."""
    out, name = {}, None
    for ln in logical_lines(text):
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        key = t[0].upper()
        if key == ".SUBCKT":
            if name is not None:
                raise ValueError(f".SUBCKT {name} is not closed by .ENDS before .SUBCKT {' '.join(t[1:2])}")
            if len(t) < 2:
                raise ValueError(f"a .SUBCKT line without a name: {ln.strip()!r}")
            name, pins = t[1], t[2:]
            bad = [p for p in pins if "=" in p]
            if bad:
                raise ValueError(f".SUBCKT {name}: parameters {bad} among its pins")
            twice = sorted({p for p in pins if pins.count(p) > 1})
            if twice:
                raise ValueError(f".SUBCKT {name}: pins {twice} listed twice")
            if name in out:
                raise ValueError(f".SUBCKT {name} defined twice")
            out[name] = (pins, [])
        elif key == ".ENDS":
            if name is None:
                raise ValueError(".ENDS without a .SUBCKT")
            name = None
        elif name is not None:
            out[name][1].append(t)
    if name is not None:
        raise ValueError(f".SUBCKT {name} is not closed by .ENDS")
    return out


@dataclass(frozen=True)
class CellSpec:
    name: str
    family: str              # "cml", "ecl" or "support"
    function: str            # function name ("buf", ...) or "tap"/"fill"/"bias"
    drive: int               # x1, x2, x4: tail current in units of design.I_UNIT
    inputs: tuple            # differential inputs, each X becomes X_P/X_N
    outputs: tuple           # differential outputs
    tap: str                 # "own": carries its substrate tap on VEE; "tapless"
    draw: Callable = field(compare=False, repr=False)
    level: int = 1           # pin level: 1 = CML (high = VCC), 2 = ECL (one VBE below VCC)
    logic: str = ""          # Verilog expression of output Z over the input names ("" = no logic)
    cmos_outputs: tuple = ()  # single-ended CMOS outputs (cml2cmos)
    cmos_inputs: tuple = ()   # single-ended 1.2 V CMOS inputs (cmos2cml)
    supplies: tuple = ()     # supplies beyond VCC/VEE/VB (VDD: the 1.2 V core)
    sequential: str = ""     # "latch" (transparent while CK high) or "div2" (toggles on CK rising)
    has_devices: bool = True  # False: nothing for LVS to compare (fill)
    params: dict = field(default_factory=dict, compare=False)   # generator parameters

    @property
    def schematic(self) -> Path:
        """The hand-written CDL schematic (committed, never derived from the layout)."""
        return SCHEMATICS / f"{self.name}.cdl"

    def subckt(self) -> tuple:
        """(pins as its .SUBCKT line lists them, device lines as token lists) of the cell's own
        subcircuit in its schematic. The pin order to use is `pins`, not this line's."""
        found = read_subckts(self.schematic.read_text())
        if self.name not in found:
            raise ValueError(f"{self.schematic}: no .SUBCKT {self.name}")
        return found[self.name]

    @property
    def signal_pins(self) -> list:
        return (list(self.cmos_inputs) + [f"{n}_{s}" for n in self.inputs + self.outputs for s in ("P", "N")]
                + list(self.cmos_outputs))

    @property
    def pins(self) -> list:
        """Every pin in the cell's one order: signal pins, VB, VCC, VEE, then its own supplies."""
        return self.signal_pins + ["VB", "VCC", "VEE"] + list(self.supplies)
