"""cml_bias: the tail-bias cell. Drives the VB track of its row with
Vref = VBE + (R2/R3)*ln(A2/A1)*VT (design.py), the area ratio A2/A1 set by Q2's Nx.

Row (left to right): Q3 (output, Nx=1) | Q1 (diode, Nx=1) | Q2 (Nx=8) | R3.
Resistors above the row: R1 over Q1, then R2, RF2, RF1 over Q2; a Metal1 strap near the
top joins R1, R2 and RF2 at VB and drops to the VB track on a Metal2 column at the left edge.
"""
from dataclasses import replace

from .. import design, devices, tech
from ..tech import COL, RULES, snap_up
from . import bjt
from .canvas import Canvas
from .spec import CellSpec

EXTB_SPACE = 0.31           # EXTB.c
RES_PITCH = 2.40            # resistor pitch above Q2 (w <= 1 um: EXTBlock gap >= 0.31)
VB_COL = 0.96               # Metal2 column from the top strap down to the VB track
STRAP_Y = (11.62, 11.90)    # Metal1 VB strap, 0.28 below the VCC rail
C2_RUN_Y = 5.00             # Metal2 run from Q2's collector to Q3's base, above the collectors


def draw(spec: CellSpec) -> Canvas:
    nx2 = spec.params.get("nx2", design.BIAS_NX2)
    row_spec = [("Q3", 1), ("Q1", design.BIAS_NX1), ("Q2", nx2)]
    w3, l3 = design.BIAS_R3
    probe = Canvas(spec.name, 1)
    q2b = bjt.npn_row(probe, row_spec)["Q2"].bbox
    x_r3 = q2b.right + EXTB_SPACE + 0.20
    cols = int(round(snap_up(x_r3 + w3 + 0.20 + EXTB_SPACE / 2, COL) / COL))

    cv = Canvas(spec.name, cols)
    cv.template()
    row = bjt.npn_row(cv, row_spec)
    q3, q1, q2 = row["Q3"], row["Q1"], row["Q2"]
    y_r = q2.bbox.top + EXTB_SPACE + 0.61

    def res(name, wl, x):
        return devices.rppd(cv.ly, cv.top, name, wl[0], wl[1], x, y_r)

    # resistors above the row
    r1 = res("R1", design.BIAS_R1, q1.x - design.BIAS_R1[0] / 2)
    r2 = res("R2", design.BIAS_R2, q2.x - design.BIAS_R2[0] / 2)
    rf2 = res("RF2", design.BIAS_RF, q2.x + RES_PITCH - design.BIAS_RF[0] / 2)
    rf1 = res("RF1", design.BIAS_RF, q2.x + 2 * RES_PITCH - design.BIAS_RF[0] / 2)
    head = lambda r, t: r.terminals[t][1]

    # VB: strap over R1, R2, RF2 tops, down the left column to the track; Q3's collector on it
    cv.rect("Metal1", VB_COL - 0.145, STRAP_Y[0], head(rf2, "MINUS").right, STRAP_Y[1])
    for r in (r1, r2, rf2):
        m = head(r, "MINUS")
        cv.rect("Metal1", m.left, m.bottom, m.right, STRAP_Y[1])
    h = RULES.via / 2 + RULES.via_enc
    cv.via(1, VB_COL, sum(STRAP_Y) / 2)
    cv.rect("Metal2", VB_COL - h, tech.VB_Y, VB_COL + h, sum(STRAP_Y) / 2)
    cv.via(2, VB_COL, tech.VB_Y)
    bjt.bar_to_col(cv, q3, "C", VB_COL)
    # feed: VCC -> RF1 -> (bottom jumper) -> RF2 -> VB
    m = head(rf1, "MINUS")
    cv.rect("Metal1", m.left, m.bottom, m.right, cv.height)
    a, b = head(rf2, "PLUS"), head(rf1, "PLUS")
    cv.rect("Metal1", a.left, a.bottom, b.right, a.top)
    # B1: Q1 diode-connected, R1 from above, Q2's base beside it
    bjt.diode_connect(cv, q1, bjt.left_col(q1), via=False)
    bjt.collector_up(cv, q1, head(r1, "PLUS"))
    b1, b2 = q1.terminals["B"][1], q2.terminals["B"][1]
    cv.rect("Metal1", b1.right - 0.1, b1.bottom, b2.left + 0.1, b1.top)
    # C2: Q2's collector, R2 from above, Q3's base (Metal2 run above the collectors)
    bjt.collector_up(cv, q2, head(r2, "PLUS"))
    xq2, yq2 = bjt.bar_to_col(cv, q2, "C", bjt.left_col(q2))
    xq3, yq3 = bjt.bar_to_col(cv, q3, "B", bjt.left_col(q3))
    bjt.col_to_col_m2(cv, xq2, yq2, xq3, yq3, C2_RUN_Y)
    # E2: Q2's emitter strap to R3 beside it, R3 to VEE
    y3 = bjt.DEVICE_Y + 0.44 - 0.28 - l3
    r3 = devices.rppd(cv.ly, cv.top, "R3", w3, l3, x_r3, y3)
    top = head(r3, "MINUS")
    bjt.emitter_strap(cv, q2.terminals["E"][1].left, top.right)
    cv.via(1, top.center().x, top.center().y, lo_ext=(top.width() / 2 - 0.145, 0))
    bot = head(r3, "PLUS")
    cv.rect("Metal1", bot.left, 0, bot.right, bot.top)
    # Q1, Q3 emitters to VEE
    bjt.emitter_to_vee(cv, q1)
    bjt.emitter_to_vee(cv, q3)
    return cv


SPEC = CellSpec(name="cml_bias", family="support", function="bias", drive=0, inputs=(), outputs=(),
                tap="own", draw=draw)
# The PTAT term removed: A2 = A1 (a damaged copy for the band test, never in the library)
NO_PTAT = replace(SPEC, name="cml_bias_noptat", params={"nx2": design.BIAS_NX1})
SPECS = [SPEC]
