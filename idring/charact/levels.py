"""The levels the library's own cells drive, per corner and temperature: what every bench's
sources swing between.

A cell in the library is driven by another cell, so a bench drives it with the levels a cell
really puts out, not with a nominal swing scaled by T (a PTAT source of 250 mV at 27 C gave 331
mV at 125 C, where the cells swing about 305 mV). Measured at DC, per corner and temperature,
on the extracted reference buffer of each pin level (CML: cml_buf_x1, ECL: ecl_buf_x1) as it
sits in a row: driven by a copy of itself, loaded by a copy of itself, VB from the extracted
bias cell. The first copy's input comes from an ideal source at the nominal swing, which only
has to switch it fully; the middle copy's outputs are the levels: its high and its low rail,
each the mean over the two input states (the two states' swings differ by up to 2 mV: ecl_buf_x1's
followers sit at the two ends of its row).

Records in build/sim/levels/, each with the stamp of the netlists and the deck it was measured
with; one measurement per condition however many runs ask at once (a lock per condition, across
threads and processes).
"""
import fcntl
import hashlib
import json
import threading
from pathlib import Path

from .. import design, paths, tech
from . import ngspice

DIR = paths.BUILD / "sim" / "levels"
REFERENCE = {1: "cml_buf_x1", 2: "ecl_buf_x1"}      # pin level -> the buffer that defines it
_LOCKS: dict = {}
_GUARD = threading.Lock()


def _lock(key):
    with _GUARD:
        return _LOCKS.setdefault(key, threading.Lock())


def _name(corner, temp, level) -> str:
    return f"{corner}_{'m' if temp < 0 else ''}{abs(temp):g}_L{level}"


def nominal(top: str = "vcc") -> list:
    """An ideal differential input at the nominal swing, made PTAT (SWING at 27 C, a 1 mA source
    into a resistor with tc1 = 1/300.15 K), on nodes nd_p/nd_n, in the state of source VND (1:
    nd_p high, at `top`; 0: nd_n high): only ever the input of a driver cell, which it just has
    to switch fully."""
    return ["ISWN 0 swn dc 1m", f"RSWN swn 0 {design.SWING * 1e3:g} tc1={1 / design.T_NOM_K:.8g}",
            "VND und 0 dc 1", f"BNDP nd_p 0 V = v({top}) - v(swn)*(1 - v(und))", f"BNDN nd_n 0 V = v({top}) - v(swn)*v(und)"]


def driver(buf, out: str, tag: str = "xdrv", vcc: str = "vcc", vb: str = "vb") -> list:
    """Deck lines: the buffer `buf` (an extracted netlist) driving nodes <out>_p/<out>_n from the
    nominal input: a library cell as the driver of a DC bench (temperature sweeps), so the
    driven cell sees a cell's own levels at every temperature of the sweep."""
    from . import bench
    return nominal() + [bench.instance(tag, buf, {"VCC": vcc, "VEE": "0", "VB": vb, "A_P": "nd_p", "A_N": "nd_n",
                                                  "Z_P": f"{out}_p", "Z_N": f"{out}_n"})]


def deck(corner, temp, level, buf, bias) -> str:
    """Three copies of the reference buffer in a chain, the middle one measured."""
    from . import bench
    L = [f"* idring library levels, level {level} ({buf.name}), corner {corner}, {temp} C",
         ngspice.model_lines(corner).rstrip(), ngspice.OPTIONS, f".include {buf.path}", f".include {bias.path}",
         f"VCC vcc 0 {tech.VCC}", bench.instance("xbias", bias, {"VCC": "vcc", "VEE": "0", "VB": "vb"}),
         ngspice.nodeset_vb()]
    top = "vcc"
    if level == 2:    # the first copy's input one VBE down, from a follower at the library's follower current
        top = "nlev"  # (a resistor, not a current source: an ideal source drove ngspice to inf in gmin stepping)
        L += ["XQLEV vcc vcc nlev 0 npn13G2 Nx=1", f"RLEV nlev 0 {(tech.VCC - 0.87) / design.ef_current(1):.0f}"]
    L += nominal(top)
    chain = ["nd", "b", "z", "l"]
    for k in range(3):
        i, o = chain[k], chain[k + 1]
        L.append(bench.instance(f"x{k}", buf, {"VCC": "vcc", "VEE": "0", "VB": "vb", "A_P": f"{i}_p",
                                               "A_N": f"{i}_n", "Z_P": f"{o}_p", "Z_N": f"{o}_n"}))
    L += [".control", f"set temp = {temp}", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for state in (1, 0):
        L += [f"alter VND dc = {state}", "op", f"wrdata levels_{state}.txt v(z_p) v(z_n) v(b_p) v(b_n)"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def _stamp(buf, bias, deck_text: str) -> str:
    """The netlists and the deck (how the levels are measured) the record stands for."""
    h = hashlib.sha256(deck_text.encode())
    for nl in (buf, bias):
        h.update(nl.path.read_bytes())
    return h.hexdigest()


def measure(corner: str, temp: float, level: int = 1) -> dict:
    """{"high_V", "low_V", "swing_V", ...}: the reference buffer's output levels at this
    corner and temperature (measured once per netlist stamp)."""
    from . import sim
    ngspice.check_corners([corner])
    if level not in REFERENCE:
        raise ValueError(f"no reference buffer for pin level {level}")
    temp = float(temp)
    buf, bias = sim.netlist(REFERENCE[level]), sim.netlist(sim.BIAS)
    name = _name(corner, temp, level)
    rec_path = DIR / f"{name}.json"
    with _lock(name):
        DIR.mkdir(parents=True, exist_ok=True)
        with open(DIR / f".{name}.lock", "w") as lk:
            fcntl.flock(lk, fcntl.LOCK_EX)
            text = deck(corner, temp, level, buf, bias)
            stamp = _stamp(buf, bias, text)
            if rec_path.exists():
                rec = json.loads(rec_path.read_text())
                if rec.get("stamp") == stamp:
                    return rec
            wd = DIR / name
            ngspice.run(text, wd, "levels")
            his, los, drv = [], [], []
            for state in (1, 0):       # both states: the mean of the two rails' levels
                d = ngspice.read_wrdata(wd / f"levels_{state}.txt")
                zp, zn = float(d["v(z_p)"][0]), float(d["v(z_n)"][0])
                his.append(max(zp, zn))
                los.append(min(zp, zn))
                drv.append(abs(float(d["v(b_p)"][0] - d["v(b_n)"][0])))
            hi, lo = sum(his) / 2, sum(los) / 2
            rec = {"corner": corner, "temp_C": temp, "level": level, "reference": REFERENCE[level],
                   "high_V": round(hi, 6), "low_V": round(lo, 6), "swing_V": round(hi - lo, 6),
                   "swing_by_state_V": [round(h - l, 6) for h, l in zip(his, los)],
                   "driver_swing_V": round(min(drv), 6), "stamp": stamp}
            if not hi - lo > 4 * design.vt(temp):          # not even switched (thesis eq. 3.5)
                raise ngspice.SimError(f"{REFERENCE[level]} at {corner} {temp} C swings only {hi - lo:.4f} V")
            paths.write_text(rec_path, json.dumps(rec, indent=1))
            return rec


HI, SW = "lhi", "swr"          # the nodes a deck's differential sources are written on


def source(corner: str, temp: float, level: int = 1) -> list:
    """Deck lines for the library levels at this condition: node HI at the high level, node SW
    at the swing (high - low); a differential source on a unit programme u is then
    X_P = v(lhi) - v(swr)*(1 - u), X_N = v(lhi) - v(swr)*u."""
    rec = measure(corner, temp, level)
    return [f"VLHI {HI} 0 dc {rec['high_V']:.6f}", f"VLSW {SW} 0 dc {rec['swing_V']:.6f}"]


def alter(corner: str, temp: float, level: int = 1) -> list:
    """Control lines that move the sources of source() to another temperature's levels."""
    rec = measure(corner, temp, level)
    return [f"alter VLHI dc = {rec['high_V']:.6f}", f"alter VLSW dc = {rec['swing_V']:.6f}"]


def used(deck_path, temp: float) -> dict:
    """{"high", "swing"} in mV: the levels the deck's sources had at `temp` (the alter lines
    after its `set temp`), as the run read them, for the record."""
    import re
    text = Path(deck_path).read_text()
    m = re.search(rf"^set temp = {re.escape(str(temp))}\n(.*?)(?=^set temp|\Z)", text, re.M | re.S)
    hi = re.search(r"^alter VLHI dc = (\S+)$", m.group(1), re.M) if m else None
    sw = re.search(r"^alter VLSW dc = (\S+)$", m.group(1), re.M) if m else None
    if not (hi and sw):
        raise ValueError(f"{deck_path}: no library-level sources at {temp} C")
    return {"high": round(float(hi.group(1)) * 1e3, 3), "swing": round(float(sw.group(1)) * 1e3, 3)}
