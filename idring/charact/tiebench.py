"""The tie cells' DC test (docs/spec.md 4.8): the extracted tie holding tie.fanout receivers
per rail, its two levels against its family buffer's.

Deck, one ngspice session per corner and temperature: the extracted tie (VCC through a 0 V
source, its supply current), its VB from its own extracted cml_bias, and tie.fanout extracted
copies of its family's x1 buffer (cml_buf_x1 for cml_tie_x1, ecl_buf_x1 for ecl_tie_x1), each
with its true input A_P on Z_P and A_N on Z_N: the high rail carries tie.fanout on-transistors'
base currents, the load a tie is for. The receivers take VB from a second cml_bias (their
tails would move the tie's VB, a bias-sharing effect docs/spec.md 4.4 bounds apart; the
reference buffer's chain, levels.py, sits on a bias cell of its own too).

Measured:
- the operating point: Z_P and Z_N (the tie's high and low rail), its VCC current, every
  npn13G2's Vce of the tie and of its bias cell;
- the opposite start: the same circuit's operating point with Z_P held at the buffer's low
  level and Z_N at its high level for ngspice's first pass (.nodeset), then released; where
  the rails come to rest. A tie with a second DC solution, in the wrong state, would stay
  there. (A transient from an .ic clamp was tried first: the clamp drives a large current
  through the ECL tie's Z_P follower for the initial point, and its self-heating, whose thermal
  time constant is far past a 2 ns run, still held Z_P 12-20 mV high at the end.)

Judged (idring.charact.limits, levelmatch): each rail within levels.match of the family
buffer's level at that corner and temperature (levels.measure, the levels every bench's
sources swing between), the swing band, Vce, the function (Z_P above Z_N, as the Verilog
model's constant Z_P = 1, Z_N = 0), and the opposite start settled where the operating point
is (each rail within levels.match of it, Z_P above Z_N).
"""
from pathlib import Path

from .. import design, paths, spec, tech
from ..cells import get
from ..verdict import field, need
from . import bench, levelmatch, levels, limits, ngspice

RECEIVER = {1: "cml_buf_x1", 2: "ecl_buf_x1"}     # pin level -> the buffer a tie output drives
FANOUT = int(spec.get("tie.fanout"))
DIR = paths.BUILD / "sim"


def is_tie(name: str) -> bool:
    return get(name).function == "tie"


def ties() -> list:
    from .. import cells
    return [n for n in cells.names() if is_tie(n)]


def deck(name: str, corner: str, temp: float, dut, recv, bias, opposite: dict | None = None,
         dut_conn: dict | None = None) -> tuple:
    """(deck text, device list of the tie, device list of its bias cell). With `opposite`
    ({"high_V", "low_V"}: the buffer's levels), the operating point starts from the opposite
    state: a nodeset holds Z_P at the low level and Z_N at the high level for ngspice's first
    pass, then releases them (a DC solution in the wrong state would keep them there).
    `dut_conn`: the tie's ports (default: Z_P, Z_N on the rails the receivers read)."""
    conn = dut_conn or {"Z_P": "z_p", "Z_N": "z_n", "VB": "vb", "VCC": "vcc_dut", "VEE": "0"}
    bconn = {"VCC": "vcc", "VEE": "0", "VB": "vb"}
    L = [f"* idring tie DC test {name}, corner {corner}, {temp:g} C: {FANOUT} x {recv.name} per rail"
         + (", from the opposite state" if opposite else ""),
         ngspice.model_lines(corner).rstrip(), ngspice.OPTIONS, f".include {dut.path}", f".include {recv.path}",
         f".include {bias.path}", f"VCC vcc 0 {tech.VCC}", "VMD vcc vcc_dut 0",
         bench.instance("xbias", bias, bconn), bench.instance("xbiasr", bias, {"VCC": "vcc", "VEE": "0", "VB": "vbr"}),
         bench.instance("xdut", dut, conn), ngspice.nodeset_vb(), ngspice.nodeset_vb("vbr")]
    for k in range(FANOUT):
        L.append(bench.instance(f"xr{k}", recv, {"A_P": "z_p", "A_N": "z_n", "Z_P": f"r{k}_p", "Z_N": f"r{k}_n",
                                                 "VB": "vbr", "VCC": "vcc", "VEE": "0"}))
    if opposite:
        L.append(f".nodeset v(z_p)={opposite['low_V']:.6f} v(z_n)={opposite['high_V']:.6f}")
    devs = bench.device_nodes(dut, "xdut", conn)
    bdevs = bench.device_nodes(bias, "xbias", bconn)
    nodes = sorted({n for _, c, e, _ in devs + bdevs for n in (c, e) if n != "0"})
    vecs = " ".join([f"v({n})" for n in dict.fromkeys(["z_p", "z_n", "vb"] + nodes)] + ["i(vmd)"])
    L += [".control", f"set temp = {temp:g}", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          "op", f"wrdata {'opposite' if opposite else 'op'}.txt {vecs}", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", devs, bdevs


def _t(T) -> str:
    return f"m{-T:g}" if T < 0 else f"{T:g}"


def workdir(name: str, corner: str, temp: float) -> Path:
    return DIR / name / f"tie_{corner}_{_t(temp)}"


def measure(name: str, corner: str, temp: float, wd: Path, devs, bdevs, ref: dict, recv: str) -> dict:
    from ..views import verilog
    op = ngspice.read_wrdata(wd / "op.txt")
    zp, zn = float(op["v(z_p)"][0]), float(op["v(z_n)"][0])
    cur = float(op["i(vmd)"][0])
    vmax, where, per_dev = bench.max_vce(devs, [op], ["DC"])
    bmax, bwhere, _ = bench.max_vce(bdevs, [op], ["DC"])
    opp = ngspice.read_wrdata(wd / "opposite.txt")
    end = {"high_V": round(float(opp["v(z_p)"][0]), 6), "low_V": round(float(opp["v(z_n)"][0]), 6)}
    start = {"z_p_V": round(ref["low_V"], 6), "z_n_V": round(ref["high_V"], 6)}
    table = verilog.truth_table(name)
    want = table[()]
    got = {"Z_P": int(zp > zn), "Z_N": int(zn > zp)}
    lv = {"high_V": round(zp, 6), "low_V": round(zn, 6)}
    reference = {k: ref[k] for k in ("reference", "corner", "temp_C", "high_V", "low_V", "swing_V")}
    swing = zp - zn
    return {"cell": name, "corner": corner, "temp_C": temp, "netlist": "pex", "kind": "tie DC",
            "receiver": recv, "fanout": FANOUT,
            "levels": lv, "reference": reference, "diff_mV": levelmatch.diffs_mV(lv, reference),
            "swing_mV": round(swing * 1e3, 1), "band_mV": design.band_mv(temp),
            "swing_VT": round(swing / design.vt(temp), 2),
            "tail_uA": round(cur * 1e6, 1), "tail_uA_max": round(cur * 1e6, 1),
            "max_vce_V": round(vmax, 4), "max_vce_device": where, "vce_V": per_dev,
            "bias_max_vce_V": round(bmax, 4), "bias_max_vce_device": bwhere,
            "vb_V": round(float(op["v(vb)"][0]), 4),
            "function_ok": got == {k: want[k] for k in got},
            "opposite_start": {"start": start, "end": end}, "arcs": []}


def simulate(name: str, corners: list, temps: list, tag: str = "lib", netlists: str = "RC") -> list:
    """The tie's DC test at every corner x temperature, one ngspice session each, in parallel."""
    from . import sim
    spec_ = get(name)
    need(spec_.function == "tie", f"{name} is not a tie cell")
    ngspice.check_corners(corners)
    recv_name = RECEIVER[spec_.level]
    dut, recv, bias = sim.netlist(name, netlists), sim.netlist(recv_name, netlists), sim.netlist(sim.BIAS, netlists)

    def one(corner, T):
        ref = levels.measure(corner, T, spec_.level)
        wd = workdir(name, corner, T) if tag == "lib" else DIR / name / f"{tag}_{corner}_{_t(T)}"
        text, devs, bdevs = deck(name, corner, T, dut, recv, bias)
        ngspice.run(text, wd, "tie")
        ngspice.run(deck(name, corner, T, dut, recv, bias, opposite=ref)[0], wd, "opposite")
        return measure(name, corner, T, wd, devs, bdevs, ref, recv_name)

    return sim.per_condition(one, corners, [float(t) for t in temps])


def settled(records: list) -> list:
    """The opposite start ends where the operating point is: each rail within levels.match of
    it and Z_P above Z_N (a tie that could rest in the wrong state fails here)."""
    bad = []
    for r in limits._records(records, "tie opposite start"):
        where = limits.where_of(r)
        opp = field(r, "opposite_start", where)
        need(isinstance(opp, dict), f"{where}: opposite_start = {opp!r:.60}")
        end = field(opp, "end", where)
        if not limits.number(end, "high_V", where) > limits.number(end, "low_V", where):
            bad.append(f"{where}: from the opposite start the tie rests with Z_P below Z_N")
        bad += [f"{b} (the opposite start's end against the operating point)"
                for b in levelmatch.judge(end, {**field(r, "levels", where), "reference": "its operating point"},
                                          where)]
    return bad


def verdicts(records: list) -> dict:
    """{check: failures} of the tie's records: levels against the buffer, the swing band, Vce,
    the function against the Verilog constant, the opposite start."""
    return {"levels": levelmatch.check(records), "swing": limits.swing(records), "vce": limits.vce(records),
            "function": limits.function(records), "unique": settled(records)}


def table_text(recs: list) -> str:
    """`idring sim`'s table of a tie: each rail against the family buffer's level."""
    lines = [f"{'cell':12s} {'corner':6s} {'T/C':>5s} {'Z_P V':>9s} {'buf hi V':>9s} {'dhi mV':>7s} {'Z_N V':>9s} "
             f"{'buf lo V':>9s} {'dlo mV':>7s} {'swing mV':>8s} {'Vce max':>7s} {'opposite start':>15s} func"]
    for r in recs:
        lv, ref, d, end = r["levels"], r["reference"], r["diff_mV"], r["opposite_start"]["end"]
        lines.append(f"{r['cell']:12s} {r['corner']:6s} {r['temp_C']:5g} {lv['high_V']:9.4f} {ref['high_V']:9.4f} "
                     f"{d['high']:+7.2f} {lv['low_V']:9.4f} {ref['low_V']:9.4f} {d['low']:+7.2f} {r['swing_mV']:8.1f} "
                     f"{r['max_vce_V']:7.3f} {end['high_V']:7.4f}/{end['low_V']:7.4f} "
                     f"{'ok' if r['function_ok'] else 'FAIL'}")
    return "\n".join(lines)
