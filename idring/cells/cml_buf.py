"""cml_buf_x1/x2/x4: one-level CML buffer (thesis fig. 3.12 with the output pair named
for a buffer), series diode and degenerated tail.

    VCC --RL1-- Z_N --C Q1 B-- A_P        Q1, Q2: switching pair (Nx = drive)
    VCC --RL2-- Z_P --C Q2 B-- A_N        QD: diode, drops one VBE so the tail sees
    Q1.E = Q2.E = ET = QD.C = QD.B            3.3 - 2 VBE - V_RE < 1.6 V (README Headroom)
    QD.E = ND = QT.C,  QT.B = VB,  QT.E = NE --RE-- VEE
"""
from .. import design
from . import bjt
from .canvas import Canvas
from .spec import CellSpec
from ..tech import snap_up, COL

EXTB_SPACE = 0.31   # EXTB.c: a resistor's EXTBlock keeps 0.31 from any other pSD


def draw(spec: CellSpec) -> Canvas:
    d = spec.drive
    nx = design.drive_nx(d)
    wl, ll = design.load_resistor(d)
    we, le = design.tail_resistor(d)

    # width: four HBTs with shared rings, then RE beside the tail
    probe = Canvas(spec.name, 1)
    row = bjt.npn_row(probe, [("Q1", nx), ("Q2", nx), ("QD", nx), ("QT", nx)])
    qt = row["QT"]
    x_re = qt.bbox.right + EXTB_SPACE + 0.20     # rppd EXTBlock reaches 0.20 beyond its body (x)
    cols = int(round(snap_up(x_re + we + 0.20 + EXTB_SPACE / 2, COL) / COL))

    cv = Canvas(spec.name, cols)
    cv.template()
    row = bjt.npn_row(cv, [("Q1", nx), ("Q2", nx), ("QD", nx), ("QT", nx)])
    q1, q2, qd, qt = (row[k] for k in ("Q1", "Q2", "QD", "QT"))

    # loads above the pair, heads: PLUS (bottom) to the collector, MINUS (top) to VCC
    y_rl = qt.bbox.top + EXTB_SPACE + 0.61      # rppd EXTBlock starts 0.61 below its body
    for q, net in ((q1, "Z_N"), (q2, "Z_P")):
        xc = q.x + (q.bbox.width() - 6.7) / 2   # centre of the fingers
        r = _rppd(cv, "RL" + net[-1], wl, ll, xc - wl / 2, y_rl)
        bjt.collector_up(cv, q, r.terminals["PLUS"][1])
        _, m = r.terminals["MINUS"]
        cv.rect("Metal1", m.left, m.bottom, m.right, cv.height)
    bjt.input_pin(cv, "A_P", q1, bjt.left_col(q1))
    bjt.input_pin(cv, "A_N", q2, bjt.left_col(q2))
    bjt.output_pin(cv, "Z_N", q1, bjt.right_col(q1))
    bjt.output_pin(cv, "Z_P", q2, bjt.right_col(q2))

    # ET: pair emitters to the diode's C/B
    xd, _ = bjt.diode_connect(cv, qd, bjt.left_col(qd))
    bjt.emitter_strap(cv, q1.terminals["E"][1].left, xd + 0.145)
    # ND: diode emitter to the tail collector
    xt = bjt.left_col(qt)
    bjt.emitter_strap(cv, qd.terminals["E"][1].left, xt + 0.145)
    bjt.collector_from_col(cv, qt, xt)
    # tail base on VB, tail emitter to RE, RE to VEE
    bjt.vb_tap(cv, qt, bjt.right_col(qt))
    head_y = bjt.DEVICE_Y + 0.44                 # RE top head centred in the emitter band
    y_re = head_y - 0.28 - le
    re = _rppd(cv, "RE", we, le, x_re, y_re)
    _, top = re.terminals["MINUS"]
    bjt.emitter_strap(cv, qt.terminals["E"][1].left, top.right)
    cv.via(1, top.center().x, top.center().y, lo_ext=(top.width() / 2 - 0.145, 0))
    _, bot = re.terminals["PLUS"]
    cv.rect("Metal1", bot.left, 0, bot.right, bot.top)
    return cv


def _rppd(cv, name, w, l, x, y):
    from .. import devices
    return devices.rppd(cv.ly, cv.top, name, w, l, x, y)


SPECS = [
    CellSpec(name=f"cml_buf_x{d}", family="cml", function="buf", drive=d,
             inputs=("A",), outputs=("Z",), logic="A", tap="own", draw=draw)
    for d in (1, 2, 4)
]
