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

    @property
    def signal_pins(self) -> list:
        return [f"{n}_{s}" for n in self.inputs + self.outputs for s in ("P", "N")] + list(self.cmos_outputs)

    @property
    def pins(self) -> list:
        return self.signal_pins + ["VB", "VCC", "VEE"] + list(self.supplies)
