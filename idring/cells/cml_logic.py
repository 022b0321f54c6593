"""Series-gated CML gates (thesis ch. 3.6.7-3.6.9, re-sized for SG13G2).

All pins at the CML level (high = VCC). The top level of a stack takes a pin directly; a
second level takes it one VBE down (parts.chain: "<rail>2"), a third level two VBE down
("<rail>3"). A stack steers the tail current into one of two collector nodes; the node
pulled low is the false output rail. Three levels are allowed (README "Headroom"): the tail
then sees 3.3 - 3 VBE - V_RE, 0.30 V at -40 C, still above the 0.2 V knee of npn13G2.

A transistor k levels down whose collector goes straight to an output rail would see k VBE
across it (1.84 V at -40 C for k = 2: over the 1.6 V limit; the breakdown check found it).
Its collector therefore hangs from the rail through k-1 series diodes (parts.bypass), which
hold it one VBE above its emitter, as the upper transistors of the path it bypasses would.

Compound cells chain two stacks through an internal differential pair x_P/x_N (its own
loads), the second stack taking it at the top or through a chain.

Row order (the wiring's resistance): a level shifter sits next to the pair it drives
and a stack next to the one it feeds, so the channel tracks from a follower to the base it
drives stay short.
"""
from . import stack
from .parts import bypass, chain, chains, loads, tail
from .spec import CellSpec
from .stack import Hbt


def and2(d):
    """Z = A & B: A on top, B one level down, B_P's level shifter left of the stack (QB1) and
    B_N's right of it (QB2, past the tail and the bypass diode)."""
    return stack.Circuit(
        row=chain("B_P", d) + [Hbt("QA1", d, "Z_N", "A_P", "eu"), Hbt("QA2", d, "Z_P", "A_N", "eu"),
                               Hbt("QB1", d, "eu", "b_p2", "el"), Hbt("QB2", d, "z_pd1", "b_n2", "el")]
        + tail(d, "el") + bypass(d, "Z_P", 1) + chain("B_N", d),
        loads=loads(d, "Z_N", "Z_P"))


def _stack3(d, top, mid, bot, hit, miss, tag=""):
    """Three-level AND of literals: current reaches `hit` only when top, mid and bot are true.
    top/mid/bot: (true rail, false rail) nets at levels 1, 2, 3."""
    m = miss.lower()
    return [Hbt(f"Q1t{tag}", d, hit, top[0], f"e2{tag}"), Hbt(f"Q1f{tag}", d, miss, top[1], f"e2{tag}"),
            Hbt(f"Q2t{tag}", d, f"e2{tag}", mid[0], f"e1{tag}"), Hbt(f"Q2f{tag}", d, f"{m}d1", mid[1], f"e1{tag}"),
            Hbt(f"Q3t{tag}", d, f"e1{tag}", bot[0], f"e0{tag}"), Hbt(f"Q3f{tag}", d, f"{m}d2", bot[1], f"e0{tag}")] \
        + tail(d, f"e0{tag}", tag) + bypass(d, miss, 2)


def and3(d):
    """Z = A & B & C, a genuine three-level stack. Each level shifter sits beside the pair it
    drives (B's left of the stack, C's right of it, past the tail): a short channel track."""
    return stack.Circuit(
        row=chains(["B"], d) + _stack3(d, ("A_P", "A_N"), ("b_p2", "b_n2"), ("c_p3", "c_n3"), "Z_N", "Z_P")
        + chains(["C"], d),
        loads=loads(d, "Z_N", "Z_P"))


def or3(d):
    """Z = A | B | C: the AND of the false rails pulls Z_P low (De Morgan), three levels."""
    return stack.Circuit(
        row=chains(["B"], d) + _stack3(d, ("A_N", "A_P"), ("b_n2", "b_p2"), ("c_n3", "c_p3"), "Z_P", "Z_N")
        + chains(["C"], d),
        loads=loads(d, "Z_P", "Z_N"))


def aoi21(d):
    """Z = ~((A1 & A2) | B1): B1 at the bottom short-circuits to Z_P, else A1 then A2 decide."""
    return stack.Circuit(
        row=chains(["A1"], d) + [
            Hbt("QA2t", d, "Z_P", "A2_P", "e2"), Hbt("QA2f", d, "Z_N", "A2_N", "e2"),
            Hbt("QA1t", d, "e2", "a1_p2", "e1"), Hbt("QA1f", d, "z_nd1", "a1_n2", "e1"),
            Hbt("QB1f", d, "e1", "b1_n3", "e0"), Hbt("QB1t", d, "z_pd2", "b1_p3", "e0")] + tail(d, "e0")
        + bypass(d, "Z_N", 1) + bypass(d, "Z_P", 2) + chains(["B1"], d),
        loads=loads(d, "Z_P", "Z_N"))


def oai21(d):
    """Z = ~((A1 | A2) & B1): B1 false short-circuits to Z_N, else A1 then A2 decide."""
    return stack.Circuit(
        row=chains(["A1"], d) + [
            Hbt("QA2t", d, "Z_P", "A2_P", "e2"), Hbt("QA2f", d, "Z_N", "A2_N", "e2"),
            Hbt("QA1f", d, "e2", "a1_n2", "e1"), Hbt("QA1t", d, "z_pd1", "a1_p2", "e1"),
            Hbt("QB1t", d, "e1", "b1_p3", "e0"), Hbt("QB1f", d, "z_nd2", "b1_n3", "e0")] + tail(d, "e0")
        + bypass(d, "Z_P", 1) + bypass(d, "Z_N", 2) + chains(["B1"], d),
        loads=loads(d, "Z_P", "Z_N"))


def aoi22(d):
    """Z = ~((A1 & A2) | (B1 & B2)), compound: x = A1 & A2 (two levels), then
    Z = ~(x | (B1 & B2)) as a three-level stack with x at the bottom."""
    s1 = [Hbt("QX1", d, "x_N", "A1_P", "xu"), Hbt("QX2", d, "x_P", "A1_N", "xu"),
          Hbt("QX3", d, "xu", "a2_p2", "xl"), Hbt("QX4", d, "x_pd1", "a2_n2", "xl")] + tail(d, "xl", "x") \
        + bypass(d, "x_P", 1)
    s2 = [Hbt("QB2t", d, "Z_P", "B2_P", "e2"), Hbt("QB2f", d, "Z_N", "B2_N", "e2"),
          Hbt("QB1t", d, "e2", "b1_p2", "e1"), Hbt("QB1f", d, "z_nd1", "b1_n2", "e1"),
          Hbt("QXf", d, "e1", "x_n3", "e0"), Hbt("QXt", d, "z_pd2", "x_p3", "e0")] + tail(d, "e0") \
        + bypass(d, "Z_N", 1) + bypass(d, "Z_P", 2)
    return stack.Circuit(row=chains(["A2"], d) + s1 + chains(["x"], d) + s2 + chains(["B1"], d),
                         loads=loads(d, "x_N", "x_P", "Z_P", "Z_N"))


def nand4(d):
    """Z = ~(A & B & C & D), compound: x = A & B & C (three levels), Z = ~(x & D) (two)."""
    s1 = _stack3(d, ("A_P", "A_N"), ("b_p2", "b_n2"), ("c_p3", "c_n3"), "x_N", "x_P", tag="x")
    s2 = [Hbt("QY1", d, "Z_P", "x_P", "eu"), Hbt("QY2", d, "Z_N", "x_N", "eu"),
          Hbt("QY3", d, "eu", "d_p2", "el"), Hbt("QY4", d, "z_nd1", "d_n2", "el")] + tail(d, "el") \
        + bypass(d, "Z_N", 1)
    return stack.Circuit(row=chains(["B", "C"], d) + s1 + s2 + chains(["D"], d),
                         loads=loads(d, "x_N", "x_P", "Z_P", "Z_N"))


def nor6(d):
    """Z = ~(A | B | C | D | E | F), compound: x = A|B|C, y = D|E|F (three levels each),
    Z = ~(x | y) (two levels, y at the bottom)."""
    sx = _stack3(d, ("A_N", "A_P"), ("b_n2", "b_p2"), ("c_n3", "c_p3"), "x_P", "x_N", tag="x")
    sy = _stack3(d, ("D_N", "D_P"), ("e_n2", "e_p2"), ("f_n3", "f_p3"), "y_P", "y_N", tag="y")
    sz = [Hbt("QZ1", d, "Z_P", "x_P", "eu"), Hbt("QZ2", d, "Z_N", "x_N", "eu"),
          Hbt("QZ3", d, "eu", "y_n2", "el"), Hbt("QZ4", d, "z_pd1", "y_p2", "el")] + tail(d, "el") \
        + bypass(d, "Z_P", 1)
    return stack.Circuit(row=chains(["B", "C"], d) + sx + sz + chains(["y"], d) + sy + chains(["E", "F"], d),
                         loads=loads(d, "x_P", "x_N", "y_P", "y_N", "Z_P", "Z_N"))


def _spec(name, fn, d, inputs, logic, function):
    return CellSpec(name=name, family="cml", function=function, drive=d, inputs=inputs, outputs=("Z",),
                    logic=logic, tap="own", draw=lambda s, fn=fn: stack.draw(s, fn(s.drive)),
                    params={"circuit": fn})


SPECS = [
    _spec("cml_and2_x1", and2, 1, ("A", "B"), "A & B", "and2"),
    _spec("cml_and2_x2", and2, 2, ("A", "B"), "A & B", "and2"),
    _spec("cml_and3_x1", and3, 1, ("A", "B", "C"), "A & B & C", "and3"),
    _spec("cml_or3_x1", or3, 1, ("A", "B", "C"), "A | B | C", "or3"),
    _spec("cml_aoi21_x1", aoi21, 1, ("A1", "A2", "B1"), "~((A1 & A2) | B1)", "aoi21"),
    _spec("cml_oai21_x1", oai21, 1, ("A1", "A2", "B1"), "~((A1 | A2) & B1)", "oai21"),
    _spec("cml_aoi22_x1", aoi22, 1, ("A1", "A2", "B1", "B2"), "~((A1 & A2) | (B1 & B2))", "aoi22"),
    _spec("cml_nand4_x1", nand4, 1, ("A", "B", "C", "D"), "~(A & B & C & D)", "nand4"),
    _spec("cml_nor6_x1", nor6, 1, ("A", "B", "C", "D", "E", "F"), "~(A | B | C | D | E | F)", "nor6"),
]
