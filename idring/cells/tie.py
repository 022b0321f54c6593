"""cml_tie_x1 / ecl_tie_x1: a constant differential pair at the library's levels (docs/spec.md 4.8).

Each is its family's x1 buffer with the inputs held, so its levels come from the same tail on
VB, the same loads (and, ECL, the same followers) and track the buffer's over corner and
temperature by construction. What a tie adds is its load: every receiver it holds high draws an
on-transistor's base current from the high rail, tie.fanout of them where the buffer it is
compared with feeds one (FO1). The high side is therefore sized for that load:

  cml_tie_x1 (cml_buf_x1's row): Q1's base on VCC, Q2's base on the cell's own low output Z_N.
      Q1 takes the tail (Z_N low, through the buffer's load RL1), Q2 is off (Z_P high). The state
      is unique: Q1's base (VCC) is never below Q2's (Z_N <= VCC), so Q1 carries at least half
      the tail and Z_N is at least half a swing down, which turns Q2 further off. Z_P's load RL2
      carries no tail current, only the receivers' base currents Ib: at a quarter of the
      buffer's RL the high rail sits Ib*(n*RL/4 - RL) below the buffer's, at most one Ib*RL
      (about 1.5 mV at slow 125 C) for every n from 1 to 8 receivers, where RL itself put 8 of
      them 7 Ib*RL down. A quarter of RL at RL's width is below the kit's shortest rppd, so
      RL2 is the shortest one, as wide as gives that value. RL2 is a resistor, not metal to
      VCC: Z_P and VCC stay two ports (LVS would merge them). Q2 stays: its base a swing (about
      9 VT) below Q1's, it carries some 1e-4 of the tail (by hand), and it is the collector the
      row generator hangs RL2 and the pin Z_P on.
  ecl_tie_x1 (ecl_buf_x1's row): QAT's base on "hi", the ECL high level made by an emitter
      follower from VCC (parts.follower with its input on VCC: VCC - VBE at the library's
      follower current, the level ecl_buf_x1's high output sits at), QAF's base on Z_N. Not VCC
      itself: QAT's collector is the cascode node one VBE below VCC, so a base on VCC would
      saturate it and lift the tail's collector a VBE (Vce past vce.max). Not a bare diode
      (parts.vcc_minus_vbe): at QAT's base current alone, some hundredth of the follower current,
      it sits about VT ln 100 (120-160 mV from 27 to 125 C, by hand, not simulated) above the
      ECL high level, and the tail's Vce rises by as much. Unique as the CML tie: Z_N is a follower
      of yn at the same current as "hi"'s, so Z_N <= hi. Z_P (the high rail) is driven by two
      copies of the buffer's follower in parallel, each with its own source and its own wiring:
      with no receivers each sits where the buffer's follower sits, and the receivers' base
      currents, split between them, move each one's VBE about half as much. Z_N's follower
      (the low rail, whose receivers draw no base current) is the buffer's.

Outputs Z_P (Verilog 1'b1, Liberty function "1") and Z_N (its complement, "0"): a receiver's
true input on Z_P reads high.
"""
from .. import design, devices
from . import stack
from .cml_buf import circuit as cml_buf_circuit
from .ecl_logic import _cascoded_pair
from .parts import follower, loads, tail
from .spec import CellSpec
from .stack import Hbt, Load, Rvee

HIGH_LOAD_SHARE = 4          # cml_tie's high-rail load is the buffer's RL / 4 (module docstring)
HIGH_FOLLOWER = 2            # ecl_tie's high rail: copies of the buffer's follower in parallel


def high_load(drive: int) -> tuple:
    """(w, l) um of cml_tie's Z_P load: RL / HIGH_LOAD_SHARE by the kit's calculator, at RL's
    width where that length is one the kit draws, else the kit's shortest rppd at the width
    that gives the value."""
    w, l = design.load_resistor(drive)
    r = devices.rppd_value(w, l) / HIGH_LOAD_SHARE
    lq = devices.rppd_length(r, w)
    if lq >= devices.rppd_min_length():
        return w, lq
    lmin = devices.rppd_min_length()
    return devices.rppd_width(r, lmin), lmin


def cml_tie(drive: int) -> stack.Circuit:
    """cml_buf_x<drive>'s circuit with A_P on VCC and A_N on Z_N (nets renamed through one map,
    collectors, bases and loads alike); the load of the buffer's Z_P, the side that is off,
    at high_load's size."""
    nets = {"A_P": "VCC", "A_N": "Z_N"}
    buf = cml_buf_circuit(drive)
    row = [Hbt(h.name, h.nx, nets.get(h.c, h.c), nets.get(h.b, h.b), h.e) if isinstance(h, Hbt) else h
           for h in buf.row]
    size = {"Z_P": high_load(drive)}
    return stack.Circuit(row=row, loads=[Load(ld.name, *size.get(ld.net, (ld.w, ld.l)), nets.get(ld.net, ld.net))
                                         for ld in buf.loads])


def high_follower(inp: str, out: str, drive: int) -> list:
    """HIGH_FOLLOWER copies of parts.follower side by side, emitters on `out`: each copy the
    buffer's follower, its own current source and its own wiring, so its current density and
    the drop along its emitter's wiring (its current between the emitter and the pin's node)
    are the buffer's; only the receivers' base currents are shared among the copies. (One
    follower of twice the fingers and twice the current was measured first: its current
    doubled that wiring drop, and the high rail sat 5.04 mV low at slow 125 C.)"""
    row = []
    for k in range(HIGH_FOLLOWER):
        tag = "" if k == 0 else chr(ord("a") + k)
        own = {n: f"{n}{tag}" for n in (f"{out.lower()}3", f"{out.lower()}i")}
        for it in follower(inp, out, drive):
            if isinstance(it, Hbt):
                row.append(Hbt(it.name + tag, it.nx, own.get(it.c, it.c), own.get(it.b, it.b), own.get(it.e, it.e)))
            else:
                row.append(Rvee(it.name + tag, it.w, it.l, own.get(it.top, it.top)))
    return row


def ecl_tie(drive: int) -> stack.Circuit:
    """ecl_buf_x<drive>'s circuit (ecl_logic.buf) with A_P on "hi" (a follower from VCC) and A_N
    on Z_N, Z_P's follower doubled (high_follower); the source of "hi" sits at the left end of
    the row (its channel track to QAT carries QAT's base current alone)."""
    top, _ = _cascoded_pair(drive, "yn", "yp", ("hi", "Z_N"), "et")
    return stack.Circuit(row=follower("VCC", "hi", drive) + follower("yn", "Z_N", drive) + top
                         + tail(drive, "et") + high_follower("yp", "Z_P", drive),
                         loads=loads(drive, "yn", "yp"))


def _spec(name, family, level, fn):
    return CellSpec(name=name, family=family, function="tie", drive=1, inputs=(), outputs=("Z",),
                    logic="1'b1", tap="own", level=level, draw=lambda s, fn=fn: stack.draw(s, fn(s.drive)),
                    params={"circuit": fn})


SPECS = [_spec("cml_tie_x1", "cml", 1, cml_tie), _spec("ecl_tie_x1", "ecl", 2, ecl_tie)]
