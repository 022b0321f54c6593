"""Clocked CML cells: the D latch (thesis fig. 3.31) and the divide-by-two from two latches.

Latch: the clock pair one level down steers the tail into the sample pair (D, CK high:
transparent) or the hold pair (cross-coupled on the outputs, CK low: holding). Both upper
pairs sit at the top level, so no transistor needs a bypass diode.
Divider: master latch transparent on CK low, slave on CK high, the slave's inverted output
fed back to the master's data: Q toggles on every rising CK edge. The two latches share the
clock level shifters.
"""
from . import stack
from .parts import chains, loads, tail
from .spec import CellSpec
from .stack import Hbt


def _latch(d, din, ck, q, tag=""):
    """One latch: din = (true, false) data rails, ck = (open, close) level-2 clock rails,
    q = (Q true, Q false) output nets (collector nodes)."""
    qp, qn = q
    return [Hbt(f"QD1{tag}", d, qn, din[0], f"ed{tag}"), Hbt(f"QD2{tag}", d, qp, din[1], f"ed{tag}"),
            Hbt(f"QC1{tag}", d, f"ed{tag}", ck[0], f"ec{tag}"), Hbt(f"QC2{tag}", d, f"eh{tag}", ck[1], f"ec{tag}")] \
        + tail(d, f"ec{tag}", tag) + \
        [Hbt(f"QH1{tag}", d, qn, qp, f"eh{tag}"), Hbt(f"QH2{tag}", d, qp, qn, f"eh{tag}")]


def latch(d):
    return stack.Circuit(row=chains(["CK"], d) + _latch(d, ("D_P", "D_N"), ("ck_p2", "ck_n2"), ("Q_P", "Q_N")),
                         loads=loads(d, "Q_N", "Q_P"))


def div2(d):
    master = _latch(d, ("Q_N", "Q_P"), ("ck_n2", "ck_p2"), ("m_P", "m_N"), tag="m")
    slave = _latch(d, ("m_P", "m_N"), ("ck_p2", "ck_n2"), ("Q_P", "Q_N"), tag="s")
    return stack.Circuit(row=chains(["CK"], d) + master + slave, loads=loads(d, "m_N", "m_P", "Q_N", "Q_P"))


SPECS = [
    CellSpec(name="cml_latch_x1", family="cml", function="latch", drive=1, inputs=("D", "CK"), outputs=("Q",),
             logic="", sequential="latch", tap="own", draw=lambda s: stack.draw(s, latch(s.drive))),
    CellSpec(name="cml_div2_x1", family="cml", function="div2", drive=1, inputs=("CK",), outputs=("Q",),
             logic="", sequential="div2", tap="own", draw=lambda s: stack.draw(s, div2(s.drive))),
]
