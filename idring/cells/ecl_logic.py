"""ECL gates: pins at the ECL level, one VBE below VCC, in and out (thesis ch. 3.6.2).

Outputs come from emitter followers (parts.follower) on the collector nodes, so an ECL cell
drives another ECL cell (or heavier loads). With the inputs one VBE down, the top pair's
emitters sit two VBE down; its collectors would then see 2 VBE (1.84 V at -40 C, over the
1.6 V limit), so each top transistor works into a cascode whose base is VCC (the thesis's
cascoded CML, fig. 3.18), holding its collector one VBE below VCC. A second level takes its
input one more VBE down (an emitter follower without diode, parts.chain(diode=False)), and
its bypass transistor hangs from the cascode node through a diode. The input followers of that
second level draw on "vcm", a diode below VCC, since from VCC they would see two VBE.
Each output follower sits beside the collector it follows (short channel tracks: the wiring's resistance).
"""
from . import stack
from .parts import bypass, chains, follower, loads, tail, vcc_minus_vbe
from .spec import CellSpec
from .stack import Hbt


def _cascoded_pair(d, hit, miss, inp, e, tag=""):
    """Top pair on inputs inp = (true, false) with cascodes: current into `hit` when true.
    Returns the row and the cascode emitter node of the miss side."""
    ch, cm = f"ch{tag}", f"cm{tag}"
    return [Hbt(f"QCH{tag}", d, hit, "VCC", ch), Hbt(f"QAT{tag}", d, ch, inp[0], e),
            Hbt(f"QAF{tag}", d, cm, inp[1], e), Hbt(f"QCM{tag}", d, miss, "VCC", cm)], cm


def buf(d):
    """Z = A."""
    top, _ = _cascoded_pair(d, "yn", "yp", ("A_P", "A_N"), "et")
    return stack.Circuit(row=follower("yn", "Z_N", d) + top + tail(d, "et") + follower("yp", "Z_P", d),
                         loads=loads(d, "yn", "yp"))


def and2(d):
    """Z = A & B: A on top (cascoded), B one level down."""
    top, cm = _cascoded_pair(d, "yn", "yp", ("A_P", "A_N"), "eu")
    low = [Hbt("QB1", d, "eu", "b_p3", "el"), Hbt("QB2", d, "cmd1", "b_n3", "el")]
    return stack.Circuit(row=vcc_minus_vbe() + chains(["B"], d, diode=False) + follower("yn", "Z_N", d) + top + low
                         + tail(d, "el") + bypass(d, cm, 1) + follower("yp", "Z_P", d),
                         loads=loads(d, "yn", "yp"))


def aoi21(d):
    """Z = ~((A1 & A2) | B1), compound: x = A1 & A2 (as and2, internal collectors x_N/x_P),
    x followed down to the ECL level, then Z = ~(x | B1) with x on top, B1 one level down."""
    top1, cm1 = _cascoded_pair(d, "x_N", "x_P", ("A1_P", "A1_N"), "eu1", tag="1")
    s1 = vcc_minus_vbe() + chains(["A2"], d, diode=False) + top1 + [
        Hbt("QA2t", d, "eu1", "a2_p3", "el1"), Hbt("QA2f", d, f"{cm1}d1", "a2_n3", "el1")] \
        + tail(d, "el1", "1") + bypass(d, cm1, 1)
    xs = follower("x_P", "xe_P", d) + follower("x_N", "xe_N", d)
    top2, _ = _cascoded_pair(d, "yp", "yn", ("xe_P", "xe_N"), "eu2", tag="2")
    s2 = chains(["B1"], d, diode=False) + follower("yp", "Z_P", d) + top2 + [
        Hbt("QB1f", d, "eu2", "b1_n3", "el2"), Hbt("QB1t", d, "ch2d1", "b1_p3", "el2")] \
        + tail(d, "el2", "2") + bypass(d, "ch2", 1)
    return stack.Circuit(row=s1 + xs + s2 + follower("yn", "Z_N", d),
                         loads=loads(d, "x_N", "x_P", "yn", "yp"))


def _spec(name, fn, inputs, logic, function):
    return CellSpec(name=name, family="ecl", function=function, drive=1, inputs=inputs, outputs=("Z",),
                    logic=logic, tap="own", level=2, draw=lambda s, fn=fn: stack.draw(s, fn(s.drive)))


SPECS = [
    _spec("ecl_buf_x1", buf, ("A",), "A", "buf"),
    _spec("ecl_and2_x1", and2, ("A", "B"), "A & B", "and2"),
    _spec("ecl_aoi21_x1", aoi21, ("A1", "A2", "B1"), "~((A1 & A2) | B1)", "aoi21"),
]
