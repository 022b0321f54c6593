"""cmos2cml_x1: a 1.2 V CMOS input (the core side of sg13g2_io IOPadIn) to a CML pair at the
library's levels (docs/spec.md 4.8).

cml_buf_x1's circuit unchanged (Q1/Q2, QD, one tail QT on VB, RE, RL1/RL2: its levels and vce
are the buffer's by construction), its pair's bases P1/P2 driven from A:

    RP1/RP2 rppd VCC -> P1/P2 (the base pull-ups)
    MH1 sg13_hv_nmos (D=P1, G=AN, S=VEE), MH2 sg13_hv_nmos (D=P2, G=AB, S=VEE)
    INV1 MP1/MN1: A -> AN, INV2 MP2/MN2: AN -> AB, 1.2 V devices on VDD (INV1 is the input's
    receiver: VIL/VIH are its threshold)

A high: AB high, MH2 on, P2 = VCC - Id x RP2; AN low, MH1 off, P1 at VCC less Q1's base
current's drop: Q1 on, Z_N low, Z_P high. The 3.3 V nmos hold VCC-to-VEE on P1/P2; the 1.2 V
devices see VDD only. A first circuit, two buffer halves whose tails' bases an inverter on VB
switched, failed vce.max: the off half's tail collector floated to VCC - 2 VBE at leakage
(2.2-2.9 V). With MH2 gated by A itself, A read high only above the nmosHV's threshold (VIH
0.91 V at slow 125 C, cmos_in.vih 0.84 V): INV2 gives both nmosHV full 1.2 V swings.

Sizes (schematic simulation with the kit models, typ/slow/fast, -40/27/125 C, FO1 of
cml_buf_x1, A 60 ps): RP 0.5 x 3 um (about 1.68 kohm) and MH 4/0.45 um (2 fingers) pull the on
side's base 0.28 V (slow 125 C) to 0.58 V (fast -40 C) below the off side's: levels within
0.28 mV of cml_buf_x1's, vce at most 1.40 V; the branch that is on draws VCC x (that drop / RP),
0.16-0.35 mA at the nominal 1.68 kohm. MP1/MP2 2 um, MN1/MN2 1 um: VIL 0.594-0.620 V, VIH
0.612-0.628 V, A's capacitance 3.9-4.7 fF, delay A->Z 71-124 ps, AB at most 1.284 V.
"""
from .. import design, devices, tech
from .. import spec as spec_table
from ..tech import COL, snap_up
from . import mospart, stack
from .canvas import Canvas
from .cml_buf import circuit as cml_buf_circuit
from .mospart import LV_GAP, N_Y, PAD, PLV_Y, TIE_LV
from .spec import CellSpec
from .stack import Hbt, Load

# device sizes: (kind, w, l, ng), as the schematic lists them
SIZES = {
    "MH1": ("nmosHV", 4, 0.45, 2), "MH2": ("nmosHV", 4, 0.45, 2),
    "MP1": ("pmos", 2, 0.13, 1), "MN1": ("nmos", 1, 0.13, 1),
    "MP2": ("pmos", 2, 0.13, 1), "MN2": ("nmos", 1, 0.13, 1),
}
PULLUP = (0.5, 3.0)        # rppd RP1/RP2 (w, l) um

# cuts of every via on a drain or source's path (docs/spec.md 5: layout.cuts_current_path)
CUTS = spec_table.get("layout.cuts_current_path")
HV_GAP = 3.0               # between the two nmosHV: RP1's head and the columns
REACH = 1.0                # the inverters' gate bars reach this much further right: a 1-finger
                           # device is too narrow for three columns side by side


def circuit(drive: int = 1) -> stack.Circuit:
    """cml_buf_x<drive>'s circuit with A_P on P1 and A_N on P2 (one map, bases alike); the
    pull-ups and the MOS are drawn beside the row by `draw`."""
    nets = {"A_P": "P1", "A_N": "P2"}
    buf = cml_buf_circuit(drive)
    row = [Hbt(h.name, h.nx, nets.get(h.c, h.c), nets.get(h.b, h.b), h.e) if isinstance(h, Hbt) else h
           for h in buf.row]
    return stack.Circuit(row=row, loads=[Load(ld.name, ld.w, ld.l, ld.net) for ld in buf.loads])


def draw(spec: CellSpec) -> Canvas:
    """The npn row by the stack generator; to its right the MOS part (mospart): MH1, MH2 on the
    substrate under one ThickGateOx, each with its pull-up rppd above it (top head on the VCC
    rail), then INV2 and INV1, pmos in one NWell on VDD (top), nmos below, the input pin A right
    of INV1. P1/P2 leave the row's channel at `exits`."""
    circ = circuit(spec.drive)
    row_right = stack._width(circ.row)[1] * COL
    x0 = row_right + 1.6
    xh = x0 + 0.3                             # first nmosHV Activ (its TGO 0.3 wider)
    w_hv = _span("MH1") + HV_GAP + _span("MH2")
    xl = xh + w_hv + 1.6 + 2.0 + 0.31         # the first pmos Activ: its NWell clear of RP2
    w_lv = LV_GAP / 2 + _span("MN2") + LV_GAP + _span("MN1") + 1.0
    # right of the devices: A's pin column, 2.6 to the cell edge
    extra = int(snap_up(xl + w_lv + 0.31 + 2.6, COL) / COL) - int(round(row_right / COL))
    exits = {"P1": x0 - 1.0, "P2": x0 - 0.5}
    circ.extra_cols, circ.exits = extra, exits
    cv = stack.draw(spec, circ)
    m = mospart.MosPart(cv, SIZES, cuts=CUTS)

    # the 3.3 V pull-downs: sources down to VEE, drains on a bar, gates above
    x = xh
    for name in ("MH1", "MH2"):
        m.place(name, x, N_Y)
        x += _span(name) + HV_GAP
    cv.rect("ThickGateOx", xh - 0.30, N_Y - 0.52, x - HV_GAP + 0.30, N_Y + 2.0 + 0.36 + 0.52)
    for name, g, d in (("MH1", "AN", "P1"), ("MH2", "AB", "P2")):
        m.sources_to(name, 0.0)
        m.drains(name, d)
        m.gate(name, g, "top")
    # the pull-ups right of each nmosHV, top head on VCC, bottom head a CUTS-cut access
    for name, net, dev in (("RP1", "P1", "MH1"), ("RP2", "P2", "MH2")):
        xr = snap_up(m.dev[dev].x + _span(dev) + 0.9, 0.05)      # head centre on the router's grid
        y = cv.height - tech.RAIL_WIDTH / 2 - 0.43 - PULLUP[1]
        r = devices.rppd(cv.ly, cv.top, name, PULLUP[0], PULLUP[1], xr, y)
        top, bot = r.terminals["MINUS"][1], r.terminals["PLUS"][1]
        cv.rect("Metal1", top.left, top.bottom, top.right, cv.height)
        yc = bot.center().y - 0.2
        cv.via_pads(1, bot.center().x, yc, (PAD, 0.70), (PAD, 0.70), count=CUTS)
        m.acc.append([net, bot.center().x, bot.center().x, yc, "bar", None])

    # the 1.2 V inverters AN -> AB (INV2) then A -> AN (INV1): pmos in one VDD NWell, nmos below
    x = xl
    for name in ("MP2", "MP1"):
        m.place(name, x, PLV_Y)
        x += _span(name) + LV_GAP
    mospart.lv_well(cv, xl, x - LV_GAP)
    x = xl + LV_GAP / 2                       # offset from the pmos above: columns do not stack up
    for name in ("MN2", "MN1"):
        m.place(name, x, N_Y)
        x += _span(name) + LV_GAP
    for p, n, g, d in (("MP2", "MN2", "AN", "AB"), ("MP1", "MN1", "A", "AN")):
        m.sources_to(p, TIE_LV[0])
        m.drains(p, d)
        m.gate(p, g, "bottom", REACH)
        m.sources_to(n, 0.0)
        m.drains(n, d)
        m.gate(n, g, "top", REACH)

    tracks = dict(cv.tracks)
    for net, xe in exits.items():
        m.point(net, xe, tracks[net])
    m.route()
    mospart.pin_column(cv, m, "A")       # the input pin, right of INV1, joined to its gates' columns
    cv.pin("VDD", "Metal1", xl, TIE_LV[0] - 0.02, m.dev["MP1"].x + _span("MP1"), TIE_LV[1] + 0.05)
    return cv


def _span(name) -> float:
    return mospart.span(SIZES[name])


SPECS = [CellSpec(name="cmos2cml_x1", family="cml", function="cmos2cml", drive=1, inputs=(), outputs=("Z",),
                  cmos_inputs=("A",), supplies=("VDD",), logic="A", tap="own", draw=draw,
                  params={"circuit": circuit})]
