"""cml2cmos_x1: CML (level 1) to full-swing CMOS of the kit's 1.2 V core, for a pad's input.

    A_P/A_N -> EF chains -> npn pair Q1/Q2 (level 2, tail 0.5 mA)
    Q1.C = n1: pmosHV diode M1 (VCC), mirrored by M2 into h;  Q2.C = n2: M3 diode, M4 into g
    g: nmos diode M5, mirrored by M6 pulling `out` down;  h: through the clamp nmosHV M7 pulling
    `out` up; M7's gate vg = VDD + VGS(MR3), a diode-connected nmosHV fed from a small mirror
    (QR3 -> MR1 -> MR2), so `out` cannot rise much above VDD (the 1.2 V devices' limit)
    out: keeper pmos MK (from outb) restores a full VDD level; INV1 (MN8/MP8) -> outb,
    INV2 (MN9/MP9) -> Z.
The npn part is the stack generator's (one row, channel), the MOS part hand-placed to its
right: pmosHV in one NWell on VCC (top), nmos and nmosHV in the substrate (bottom), the 1.2 V
pmos in their own NWell on VDD (right). Nets between devices run on Metal3 tracks reached by
Metal4 verticals to Metal5 tracks.
"""
from ..tech import COL, snap_up
from . import mospart, stack
from .canvas import Canvas
from .mospart import LV_GAP, N_Y, PAD, PLV_Y, TIE_LV
from .parts import chains
from .spec import CellSpec
from .stack import Hbt, Rvee

TAIL = (1.0, 2.0)          # rppd of the pair's 0.5 mA tail (about 600 ohm)
IREF = (0.5, 1.875)        # rppd of the clamp-bias current source (as a chain's)

# device sizes: (kind, w, l, ng)
SIZES = {
    "M1": ("pmosHV", 80, 0.45, 16), "M2": ("pmosHV", 80, 0.45, 16),
    "M3": ("pmosHV", 80, 0.45, 16), "M4": ("pmosHV", 80, 0.45, 16),
    "MR1": ("pmosHV", 4, 0.45, 1), "MR2": ("pmosHV", 0.4, 0.45, 1),
    "MR3": ("nmosHV", 12, 0.45, 6), "M7": ("nmosHV", 2, 0.45, 1),   # MR3 wide: vg - VDD near Vth
    "M5": ("nmos", 2, 0.13, 1), "M6": ("nmos", 2, 0.13, 1),
    "MN8": ("nmos", 0.5, 0.13, 1), "MN9": ("nmos", 2, 0.13, 1),
    "MK": ("pmos", 0.3, 0.5, 1), "MP8": ("pmos", 1, 0.13, 1), "MP9": ("pmos", 4, 0.13, 2),
}

# vertical plan (um)
PHV_Y = 5.60               # pmosHV Activ bottom (5 um fingers up to 10.6)
TIE_HV = (11.10, 11.40)    # NWell tie (N+) of the VCC NWell: its NWell/TGO end 0.58 below the cell edge (TGO.e: 0.86 to a flipped neighbour's)
TRACKS = [8.82, 9.24, 9.66, 10.08, 11.76]   # Metal3 tracks of the MOS part
GAP_NW = 1.90              # NWell of VCC to NWell of VDD (NW.b1: 1.80)


def circuit() -> stack.Circuit:
    return stack.Circuit(
        row=chains(["A"], 1) + [Hbt("Q1", 1, "n1", "a_p2", "et"), Hbt("Q2", 1, "n2", "a_n2", "et"),
                                Hbt("QT", 1, "et", "VB", "nt"), Rvee("RT", *TAIL, "nt"),
                                Hbt("QR3", 1, "pr", "VB", "nr"), Rvee("RR", *IREF, "nr")])


def draw(spec: CellSpec) -> Canvas:
    # width of the MOS part, placed from the row's end
    w_phv = sum(_span("M" + str(k)) + 0.9 for k in (1, 2, 3, 4)) + _span("MR1") + _span("MR2") + 5.0 + 2.0
    w_plv = _span("MK") + _span("MP8") + _span("MP9") + 2 * LV_GAP + 3.0
    extra = int(snap_up(1.6 + 0.62 + w_phv + 0.62 + GAP_NW + 0.31 + w_plv + 0.31 + 1.0, COL) / COL)
    circ = circuit()
    probe_x = stack._width(circ.row)[1] * COL
    x0 = probe_x + 1.6 + 0.62                   # first pmosHV Activ: NWell 1.21+ clear of the last TRANS
    exits = {"n1": x0 - 1.20, "n2": x0 - 0.70, "pr": x0 - 0.20}
    circ.extra_cols, circ.exits = extra, exits
    cv = stack.draw(spec, circ)
    m = mospart.MosPart(cv, SIZES)
    tracks = dict(cv.tracks)

    # --- pmosHV block on VCC (top): MR1 MR2 M1 M2 M3 M4 ---------------------------------------
    x = x0
    for name in ("MR1", "MR2", "M1", "M2", "M3", "M4"):
        m.place(name, x, PHV_Y)
        x += _span(name) + (2.50 if name.startswith("MR") else 0.90)   # room for the small ones' columns
    xr_phv = x - 0.90
    for name in ("MR1", "MR2", "M1", "M2", "M3", "M4"):
        m.sources_to(name, cv.height)
        m.gate(name, {"MR1": "pr", "MR2": "pr", "M1": "n1", "M2": "n1", "M3": "n2", "M4": "n2"}[name], "bottom")
    for name, net in (("MR1", "pr"), ("MR2", "vg"), ("M1", "n1"), ("M2", "h"), ("M3", "n2"), ("M4", "g")):
        m.drains(name, net)
    nw_hv = (x0 - 0.62, PHV_Y - 0.62, xr_phv + 0.62, TIE_HV[1] + 0.62)
    cv.rect("NWell", *nw_hv)
    cv.rect("ThickGateOx", nw_hv[0], nw_hv[1], nw_hv[2], nw_hv[3])
    cv.rect("Activ", x0, TIE_HV[0], xr_phv, TIE_HV[1])
    mospart.contacts_row(cv, x0, xr_phv, sum(TIE_HV) / 2)
    cv.rect("Metal1", x0, TIE_HV[0] - 0.02, xr_phv, cv.height)

    # --- nmosHV (MR3, M7) and nmos (M5, M6) in the substrate (bottom) ----------------------------
    xn = m.dev["M1"].x + 2.0                   # under M1/M2: the left end is crowded with columns
    x = xn
    for name in ("MR3", "M7"):
        m.place(name, x, N_Y)
        x += _span(name) + 3.0
    tgo_n = (xn - 0.30, N_Y - 0.52, x - 3.0 + 0.30, PHV_Y - 0.62)   # up to the pmosHV block's: one TGO
    cv.rect("ThickGateOx", *tgo_n)
    x = m.dev["M3"].x + 2.0
    for name in ("M5", "M6"):
        m.place(name, x, N_Y)
        x += _span(name) + 3.0
    for name, gnet in (("MR3", "vg"), ("M7", "vg"), ("M5", "g"), ("M6", "g")):
        m.gate(name, gnet, "top")
    for name in ("M5", "M6"):
        m.sources_to(name, 0.0)
    m.sources_access("MR3", "VDD", 0.2)
    m.drains("MR3", "vg", 0.8)
    m.sources_access("M7", "out", 0.2)
    m.drains("M7", "h", 0.8)
    m.drains("M5", "g")
    m.drains("M6", "out")

    # --- the 1.2 V part: pmos in an NWell on VDD (top), nmos below ----------------------------------
    xl = nw_hv[2] + GAP_NW + 0.31
    x = xl
    for name in ("MK", "MP8", "MP9"):
        m.place(name, x, PLV_Y)
        x += _span(name) + LV_GAP
    xr_plv = x - LV_GAP
    mospart.lv_well(cv, xl, xr_plv)
    for name in ("MK", "MP8", "MP9"):
        m.sources_to(name, TIE_LV[0])
    m.gate("MK", "outb", "bottom")
    m.gate("MP8", "out", "bottom")
    m.gate("MP9", "outb", "bottom")
    m.drains("MK", "out")
    m.drains("MP8", "outb")
    m.drains("MP9", "Z")
    x = xl + LV_GAP / 2                       # offset from the pmos above: columns do not stack up
    for name in ("MN8", "MN9"):
        m.place(name, x, N_Y)
        x += _span(name) + LV_GAP
    m.gate("MN8", "out", "top")
    m.gate("MN9", "outb", "top")
    for name in ("MN8", "MN9"):
        m.sources_to(name, 0.0)
    m.drains("MN8", "outb")
    m.drains("MN9", "Z")
    # VDD: the strap, MR3's source, and a pin
    xv = xr_plv + 0.6
    cv.rect("Metal1", xr_plv - 0.1, TIE_LV[0] - 0.02, xv + 0.145, TIE_LV[1] + 0.05)
    cv.via_pads(1, xv, sum(TIE_LV) / 2, (PAD, PAD), (PAD, 0.50))
    m.acc.append(["VDD", xv, xv + 0.5, sum(TIE_LV) / 2, "bar", None])

    # --- routing -----------------------------------------------------------------------------
    for net, xe in exits.items():
        m.point(net, xe, tracks[net])
    m.route()
    mospart.pin_column(cv, m, "Z")       # the output pin, up from MN9's drain bar to MP9's
    cv.pin("VDD", "Metal1", xl, TIE_LV[0] - 0.02, xr_plv, TIE_LV[1] + 0.05)
    return cv


def _span(name) -> float:
    return mospart.span(SIZES[name])


SPECS = [CellSpec(name="cml2cmos_x1", family="support", function="cml2cmos", drive=1, inputs=("A",),
                  outputs=(), cmos_outputs=("Z",), supplies=("VDD",), logic="A", tap="own", draw=draw)]
