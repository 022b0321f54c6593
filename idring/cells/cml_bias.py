"""cml_bias: the tail-bias cell, VB = VBE + (R2/R3)*ln(A2/A1)*VT (thesis eq. 6.25-6.27), the
area ratio A2/A1 set by Q2's Nx, buffered onto the VB track.

Core (an all-npn Widlar bandgap-type loop): Q1 (Nx=1, diode) and Q2 (Nx=8) run from node vq
through R1 and R2; R3 in Q2's emitter carries I2 = VT*ln(A2/A1*I1/I2)/R3; Q3 closes the loop,
so vq = VBE(Q3) + I2*R2. Output: the feed RF enters one diode (QX) above vq, at vrt, and the
emitter follower QB takes VB one VBE below vrt: VB = vq + VBE(QX) - VBE(QB) ~ vq, while the
tails' base currents come from QB's emitter (1/gm of a 1 mA follower) rather than from the
core. QB's load QL+RL is a replica of a x1 tail (diode-connected), so its current tracks the
tails'. QB's collector hangs one diode (QV) below VCC: from VCC it would see 2.1 V.
"""
from .. import design
from . import stack
from .spec import CellSpec
from .stack import Hbt, Load, Rmid, Rvee


def circuit() -> stack.Circuit:
    """The row keeps every current of the core off vias and shared metal where a drop would
    move VB (extracted with the wiring's resistance): QX's emitter strap runs into Q3's
    collector (the feed current, about 0.85 mA, never leaves metal), R2 sits on that collector
    by a riser (its current I2 sets vq = VBE(Q3) + I2*R2), R1 on Q1's collector by a riser, and
    Q1's emitter drops to VEE beside R3's foot (the delta-VBE loop shares no rail)."""
    wr, lr = design.tail_resistor(1)
    return stack.Circuit(
        row=[Hbt("QV", 1, "VCC", "VCC", "vcm"), Hbt("QB", 1, "vcm", "vrt", "VB"), Hbt("QL", 1, "VB", "VB", "nl"),
             Rvee("RL", wr, lr, "nl"),
             Hbt("QX", 1, "vrt", "vrt", "vq"), Hbt("Q3", 1, "vq", "c2", "VEE"),
             Hbt("Q2", design.BIAS_NX2, "c2", "b1", "e2"), Rvee("R3", *design.BIAS_R3, "e2"),
             Hbt("Q1", design.BIAS_NX1, "b1", "b1", "VEE")],
        loads=[Load("RF", *design.BIAS_RF, "vrt")],
        rmids=[Rmid("R1", *design.BIAS_R1, "vq", "b1", "Q1", riser=True),
               Rmid("R2", *design.BIAS_R2, "c2", "vq", "Q3", riser=True)])


def draw(spec: CellSpec):
    return stack.draw(spec, circuit())


SPEC = CellSpec(name="cml_bias", family="support", function="bias", drive=0, inputs=(), outputs=(),
                tap="own", draw=draw)
SPECS = [SPEC]
