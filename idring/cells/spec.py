"""A cell definition: one record that feeds the layout, schematic check and later views."""
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from ..paths import SCHEMATICS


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
    supplies: tuple = ()     # supplies beyond VCC/VEE/VB (VDD: the 1.2 V core)
    sequential: str = ""     # "latch" (transparent while CK high) or "div2" (toggles on CK rising)
    has_devices: bool = True  # False: nothing for LVS to compare (fill)
    params: dict = field(default_factory=dict, compare=False)   # generator parameters

    @property
    def schematic(self) -> Path:
        """The hand-written CDL schematic (committed, never derived from the layout)."""
        return SCHEMATICS / f"{self.name}.cdl"

    def subckt(self) -> tuple:
        """(pins, device lines as token lists) of the cell's own .SUBCKT in its schematic."""
        lines = []
        for raw in self.schematic.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        pins, devices, inside = None, [], False
        for ln in lines:
            t = ln.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].upper() == ".SUBCKT":
                inside = t[1] == self.name
                pins = t[2:] if inside else pins
            elif t[0].upper() == ".ENDS":
                inside = False
            elif inside:
                devices.append(t)
        if pins is None:
            raise ValueError(f"{self.schematic}: no .SUBCKT {self.name}")
        return pins, devices

    @property
    def signal_pins(self) -> list:
        return [f"{n}_{s}" for n in self.inputs + self.outputs for s in ("P", "N")] + list(self.cmos_outputs)

    @property
    def pins(self) -> list:
        return self.signal_pins + ["VB", "VCC", "VEE"] + list(self.supplies)
