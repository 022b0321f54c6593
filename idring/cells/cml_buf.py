"""cml_buf_x1/x2/x4: one-level CML buffer (thesis fig. 3.12, outputs named for a buffer),
series diode and degenerated tail.

    VCC --RL1-- Z_N --C Q1 B-- A_P        Q1, Q2: switching pair (Nx = drive)
    VCC --RL2-- Z_P --C Q2 B-- A_N        QD: diode, drops one VBE so the tail sees
    Q1.E = Q2.E = ET = QD.C = QD.B            3.3 - 2 VBE - V_RE < 1.6 V (README Headroom)
    QD.E = ND = QT.C,  QT.B = VB,  QT.E = NE --RE-- VEE
"""
from .. import design
from . import stack
from .spec import CellSpec
from .stack import Hbt, Load, Rvee


def circuit(drive: int) -> stack.Circuit:
    nx = design.drive_nx(drive)
    wl, ll = design.load_resistor(drive)
    we, le = design.tail_resistor(drive)
    return stack.Circuit(
        row=[Hbt("Q1", nx, "Z_N", "A_P", "ET"), Hbt("Q2", nx, "Z_P", "A_N", "ET"),
             Hbt("QD", nx, "ET", "ET", "ND"), Hbt("QT", nx, "ND", "VB", "NE"), Rvee("RE", we, le, "NE")],
        loads=[Load("RL1", wl, ll, "Z_N"), Load("RL2", wl, ll, "Z_P")])


def draw(spec: CellSpec):
    return stack.draw(spec, circuit(spec.drive))


SPECS = [
    CellSpec(name=f"cml_buf_x{d}", family="cml", function="buf", drive=d,
             inputs=("A",), outputs=("Z",), logic="A", tap="own", draw=draw, params={"circuit": circuit})
    for d in (1, 2, 4)
]
