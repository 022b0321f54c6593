"""The cell limits of docs/spec.md section 4, judged on bench records: one function a gate,
each returning the list of failures (empty: every record passes) and raising CannotJudge when
there is nothing to judge or a record lacks, or garbles, what the gate reads. The tests judge
the session's records with these, tests/test_edges_charact.py judges synthetic records at each
edge with the same functions, and reports/unmet.md reads the same verdicts from build/.

Bounds follow docs/spec.md's words: "at most" / "at least" / "within" pass at the limit,
"below" / "above" fail at it."""
import json
import math
import numbers
from collections import defaultdict

from .. import design, paths, spec
from ..verdict import CannotJudge, field, need

def where_of(r) -> str:
    """The record's cell, corner and temperature, for messages."""
    if not isinstance(r, dict):
        return repr(r)[:60]
    t = r.get("temp_C")
    t = t if t is None or isinstance(t, str) else format(t, "g")
    cell = f"{r['cell']} " if "cell" in r else ""          # a bias-sweep record names no cell
    return f"{cell}{r.get('corner', '?')} {t} C"


def _records(records, what: str) -> list:
    """The records as a non-empty list of dicts, or CannotJudge."""
    need(isinstance(records, (list, tuple)) and len(records) > 0, f"{what}: no records")
    for r in records:
        need(isinstance(r, dict), f"{what}: a record is {r!r:.60}, not a record")
    return list(records)


def number(r: dict, key: str, where: str = "") -> float:
    """r[key] as a finite float; a missing, None, boolean, text or NaN value cannot be judged."""
    v = field(r, key, where)
    if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v):
        raise CannotJudge(f"{where or where_of(r)}: {key} = {v!r} is not a number")
    return float(v)


def value(x, what: str) -> float:
    """A bare number (not in a record) as a finite float, or CannotJudge naming `what`."""
    return number({what: x}, what, what)


def word(r: dict, key: str, where: str = "") -> str:
    """r[key] as a non-empty text (a corner's name)."""
    v = field(r, key, where)
    if not isinstance(v, str) or not v:
        raise CannotJudge(f"{where or where_of(r)}: {key} = {v!r} is not a name")
    return v


def flag(r: dict, key: str, where: str = "") -> bool:
    """r[key] as true or false (not a number or a text that reads as one)."""
    v = field(r, key, where)
    if not isinstance(v, bool):
        raise CannotJudge(f"{where or where_of(r)}: {key} = {v!r} is not true or false")
    return v


# --- conditions and function -------------------------------------------------------------------
def conditions(records: list, corners: list, temps: list) -> list:
    """Every corner x temperature simulated exactly once, on the extracted netlist."""
    records = _records(records, "conditions")
    seen = defaultdict(int)
    bad = []
    for r in records:
        seen[(word(r, "corner"), number(r, "temp_C"))] += 1
        if word(r, "netlist") != "pex":
            bad.append(f"{where_of(r)}: netlist {r['netlist']!r}, not the extracted one")
    want = {(c, float(t)) for c in corners for t in temps}
    bad += [f"{c} {t:g} C: not simulated" for c, t in sorted(want - set(seen))]
    bad += [f"{c} {t:g} C: simulated, not asked for" for c, t in sorted(set(seen) - want)]
    bad += [f"{c} {t:g} C: {n} records" for (c, t), n in sorted(seen.items()) if n > 1]
    return bad


def function(records: list) -> list:
    """Every record's function equals the Verilog model's."""
    return [f"{where_of(r)}: differs from its Verilog model" for r in _records(records, "function")
            if not flag(r, "function_ok")]


# --- section 4.1, 4.2: swing, breakdown, the CMOS side ------------------------------------------
def band_mv(temp_c: float) -> tuple:
    """swing.band_vt in mV at temp_c, unrounded (the records' band_mV is rounded to 0.1 mV)."""
    lo_vt, hi_vt = spec.floats("swing.band_vt")
    vt_mv = design.vt(temp_c) * 1e3
    return lo_vt * vt_mv, hi_vt * vt_mv


def swing(records: list) -> list:
    """Every CML/ECL record's least DC swing within swing.band_vt, in units of VT at the record's
    temperature (not against the rounded mV band a record carries); both edges pass at the limit."""
    records = _records(records, "swing")
    lo_vt, hi_vt = spec.floats("swing.band_vt")
    bad = []
    for r in records:
        mv, t = number(r, "swing_mV"), number(r, "temp_C")
        lo, hi = band_mv(t)
        if not lo <= mv <= hi:
            bad.append(f"{where_of(r)}: swing {mv} mV = {mv / (design.vt(t) * 1e3):.3f} VT outside {lo_vt:g}-{hi_vt:g} VT")
    return bad


VCE_TERMS = (("max_vce_V", "max_vce_device"), ("bias_max_vce_V", "bias_max_vce_device"))


def vce(records: list) -> list:
    """Every npn13G2 of the cell and of its bias cell strictly below vce.max: two terms a record."""
    records = _records(records, "vce")
    vmax = spec.get("vce.max")
    bad = []
    for r in records:
        for key, dev in VCE_TERMS:
            v = number(r, key)
            if not v < vmax:
                bad.append(f"{where_of(r)}: {r.get(dev) or key} {v} V not below {vmax} V")
    return bad


def cmos(records: list) -> list:
    """The converter: output swing at least cmos.swing_min of VDD, every 1.2 V device's node at
    most cmos.lv_max, the full-swing rate at least cmos.rate_min: three terms a record."""
    records = _records(records, "cmos")
    swing_min_mv = spec.get("cmos.swing_min") * spec.get("supply.vdd") * 1e3
    lv_max, rate_min = spec.get("cmos.lv_max"), spec.get("cmos.rate_min")
    bad = []
    for r in records:
        sw, lv, rate = number(r, "swing_mV"), number(r, "lv_max_V"), number(r, "max_rate_MHz")
        if not sw >= swing_min_mv:
            bad.append(f"{where_of(r)}: output swing {sw} mV below {swing_min_mv:g} mV")
        if not lv <= lv_max:
            bad.append(f"{where_of(r)}: a 1.2 V device sees {lv} V, over {lv_max} V")
        if not rate >= rate_min:
            bad.append(f"{where_of(r)}: full-swing rate {rate:g} MHz below {rate_min} MHz {r.get('rate_steps', '')}")
    return bad


def vdd_draw(records: list) -> list:
    """A converter draws its VDD current from the supply in every DC state: the least state
    current at least cmos.vdd_current_min (a cell that pushes current into VDD back-drives the
    core supply)."""
    records = _records(records, "vdd draw")
    least = spec.get("cmos.vdd_current_min")
    bad = []
    for r in records:
        i = number(r, "vdd_uA_min")
        if not i >= least:
            bad.append(f"{where_of(r)}: VDD current {i:g} uA in its least state, below {least:g} uA")
    return bad


def cmos_in(records: list) -> list:
    """A CMOS input (cmos2cml, docs/spec.md 4.8): its measured VIL (the highest input at which
    Z_P - Z_N is at or below minus the swing band's low edge) at least cmos_in.vil x VDD, its VIH
    (the lowest at which it is at or above the edge) at most cmos_in.vih x VDD: two terms a
    record. A threshold the sweep never reached (None) is an input that never reads that way."""
    records = _records(records, "cmos input")
    vdd = spec.get("supply.vdd")
    vil_min, vih_max = spec.get("cmos_in.vil") * vdd, spec.get("cmos_in.vih") * vdd
    bad = []
    for r in records:
        for key, what in (("vil_V", "low"), ("vih_V", "high")):
            need(key in r, f"{where_of(r)}: no {key!r} in the record")
            if r[key] is None:
                bad.append(f"{where_of(r)}: the input never reads {what} over the DC sweep")
                continue
            v = number(r, key)
            if key == "vil_V" and not v >= vil_min:
                bad.append(f"{where_of(r)}: VIL {v} V below {vil_min:g} V (cmos_in.vil x VDD)")
            if key == "vih_V" and not v <= vih_max:
                bad.append(f"{where_of(r)}: VIH {v} V above {vih_max:g} V (cmos_in.vih x VDD)")
    return bad


# --- section 4.3: arcs and clocked cells ----------------------------------------------------------
def _arcs(records: list, key: str) -> list:
    records = _records(records, "arcs")
    dmax = spec.get(key)
    tmax = spec.get("arc.transition_factor") * dmax
    bad = []
    for r in records:
        arcs = field(r, "arcs")
        need(isinstance(arcs, list) and arcs, f"{where_of(r)}: no arc measured")
        for a in arcs:
            need(isinstance(a, dict), f"{where_of(r)}: an arc is {a!r:.60}")
            w = f"{where_of(r)} {a.get('from', '?')}->{a.get('to', '?')}"
            d = number(a, "delay_ps", w)
            if not 0 < d < dmax:
                bad.append(f"{w}: delay {d} ps not above 0 and below {dmax} ps")
            for edge in ("rise_ps", "fall_ps"):
                x = number(a, edge, w)
                if not 0 < x < tmax:
                    bad.append(f"{w}: {edge} {x} ps not above 0 and below {tmax:g} ps")
    return bad


def arcs(records: list) -> list:
    """A CML/ECL cell's FO1 arcs: delay above zero and below arc.delay_max, rise and fall above
    zero and below arc.transition_factor x arc.delay_max."""
    return _arcs(records, "arc.delay_max")


def arcs_cmos(records: list) -> list:
    """The converter's arcs, against arc.delay_max_cmos (it drives a pad's input)."""
    return _arcs(records, "arc.delay_max_cmos")


def arcs_cmos_in(records: list) -> list:
    """A CMOS input's arcs (cmos2cml_x1), against arc.delay_max_cmos_in (docs/spec.md 4.8)."""
    return _arcs(records, "arc.delay_max_cmos_in")


def latch(records: list) -> list:
    """A latch: its setup sweep found one boundary (setup_monotonic), |setup| below
    latch.setup_max and |hold| below latch.hold_max, its arcs from CK and D."""
    records = _records(records, "latch")
    smax, hmax = spec.get("latch.setup_max"), spec.get("latch.hold_max")
    bad = []
    for r in records:
        if not flag(r, "setup_monotonic"):
            bad.append(f"{where_of(r)}: the setup sweep has no single capture boundary")
        s, h = number(r, "setup_ps"), number(r, "hold_ps")
        if not abs(s) < smax:
            bad.append(f"{where_of(r)}: setup {s} ps, magnitude not below {smax} ps")
        if not abs(h) < hmax:
            bad.append(f"{where_of(r)}: hold {h} ps, magnitude not below {hmax} ps")
        arcs_ = field(r, "arcs")
        need(isinstance(arcs_, list), f"{where_of(r)}: arcs {arcs_!r:.60}")
        froms = {a.get("from") for a in arcs_ if isinstance(a, dict)}
        if froms != {"CK", "D"}:
            bad.append(f"{where_of(r)}: arcs from {sorted(map(str, froms))}, not CK and D")
    return bad


def highest_passing(steps: list, f_key: str) -> float:
    """The highest step frequency below which every step passes (0: the first step fails); steps
    in any order, each {f_key: frequency, "ok": bool}."""
    need(isinstance(steps, list) and steps, "no frequency steps")
    best = 0
    for s in sorted(steps, key=lambda s: number(s, f_key, "a frequency step")):
        if not flag(s, "ok", f"step {s.get(f_key)}"):
            break
        best = s[f_key]
    return best


def div2(records: list) -> list:
    """A divider: it divides at its first step, its toggle rate at least div2.toggle_min, and the
    rate recorded is the highest step below which every step passes."""
    records = _records(records, "div2")
    fmin = spec.get("div2.toggle_min")
    bad = []
    for r in records:
        steps = field(r, "toggle_steps")
        need(isinstance(steps, list) and steps, f"{where_of(r)}: no toggle steps")
        first = min(steps, key=lambda s: number(s, "f_GHz", where_of(r)))
        if not flag(first, "ok", where_of(r)):
            bad.append(f"{where_of(r)}: does not divide at its first step, {first['f_GHz']} GHz")
        f = number(r, "max_toggle_GHz")
        if not f >= fmin:
            bad.append(f"{where_of(r)}: toggle rate {f:g} GHz below {fmin} GHz")
        if f != highest_passing(steps, "f_GHz"):
            bad.append(f"{where_of(r)}: toggle rate {f:g} GHz is not the highest step below which every step "
                       f"passes ({highest_passing(steps, 'f_GHz')} GHz)")
    return bad


# --- section 4.4: bias ---------------------------------------------------------------------------
def hand_ratios(records: list) -> list:
    """tail_uA / hand_uA of every bias-sweep record."""
    out = []
    for r in _records(records, "bias hand value"):
        tail, hand = number(r, "tail_uA"), number(r, "hand_uA")
        need(hand > 0, f"{where_of(r)}: hand value {hand} uA")
        out.append(tail / hand)
    return out


def hand_ratio_range(records: list) -> tuple:
    """(least, greatest) tail-over-hand ratio of the records."""
    x = hand_ratios(records)
    return min(x), max(x)


def bias_hand(records: list) -> list:
    """Every bias-sweep record's tail current within 1 +- bias.hand_band of its hand value."""
    band = spec.get("bias.hand_band")
    bad = []
    for r, ratio in zip(records, hand_ratios(records)):
        if not abs(r["tail_uA"] - r["hand_uA"]) <= band * r["hand_uA"]:
            bad.append(f"{where_of(r)}: tail {r['tail_uA']:.0f} uA = {ratio:.3f} x hand {r['hand_uA']:.0f} uA, "
                       f"outside 1 +- {band:g}")
    return bad


def bias_hand_verdict(records: list, command: str) -> dict:
    """The record build/checks/bias_hand.json holds: the verdict of bias_hand on a sweep."""
    failures = bias_hand(records)
    lo, hi = hand_ratio_range(records)
    return {"ok": not failures, "failures": failures, "records": len(records),
            "ratio_min": round(lo, 4), "ratio_max": round(hi, 4), "command": command}


def write_check(name: str, value, build=None):
    """build/checks/<name>.json (atomically): the verdict records reports/unmet.md reads."""
    base = (build or paths.BUILD) / "checks"
    return paths.write_text(base / f"{name}.json", json.dumps(value, indent=1) + "\n")


def bias_ptat(records: list) -> list:
    """Per corner of a bias sweep: the tail current rises strictly with temperature, and the
    hottest over the coldest is at least bias.ptat_ratio_min: two terms a corner."""
    records = _records(records, "bias PTAT")
    rmin = spec.get("bias.ptat_ratio_min")
    by_corner = defaultdict(list)
    for r in records:
        by_corner[word(r, "corner")].append((number(r, "temp_C"), number(r, "tail_uA")))
    bad = []
    for c, pts in sorted(by_corner.items()):
        pts.sort()
        need(len(pts) >= 2 and len({t for t, _ in pts}) == len(pts),
             f"bias PTAT {c}: {len(pts)} records, not two or more distinct temperatures")
        for (t0, i0), (t1, i1) in zip(pts, pts[1:]):
            if not i1 > i0:
                bad.append(f"{c}: tail {i1} uA at {t1:g} C does not rise above {i0} uA at {t0:g} C")
        need(pts[0][1] > 0, f"bias PTAT {c}: tail {pts[0][1]} uA at {pts[0][0]:g} C")
        ratio = pts[-1][1] / pts[0][1]
        if not ratio >= rmin:
            bad.append(f"{c}: tail at {pts[-1][0]:g} C over {pts[0][0]:g} C = {ratio:.3f}, below {rmin}")
    return bad


def worst_deviation(currents: list, single: float) -> float:
    """The largest |I - I_alone| / I_alone over a row's gates."""
    need(len(currents) > 0 and single > 0, f"placement: currents {currents}, alone {single}")
    return max(abs(i - single) for i in currents) / single


def placement_rule(rows: list) -> int:
    """The largest gate count whose worst tail deviation is at most bias.max_spread at every
    corner and temperature measured, every smaller count passing too."""
    rows = _records(rows, "placement")
    spread = spec.get("bias.max_spread")
    ok = {}
    for r in rows:
        n = number(r, "gates")
        ok[n] = ok.get(n, True) and number(r, "worst_dev") <= spread
    best = 0
    for n in sorted(ok):
        if not ok[n]:
            break
        best = n
    return int(best)


def bias_placement(rows: list) -> list:
    """The rule measured on the rows is the one stated, bias.gates_per_cell."""
    got, stated = placement_rule(rows), spec.get("bias.gates_per_cell")
    return [] if got == stated else [f"measured rule: one cml_bias per {got} x1 tails; docs/spec.md states {stated}"]


def tap(resistance_ohm: float, expected_ohm: float) -> list:
    """The substrate tap's resistance within tap.resistance_tolerance of its ptap1 plus wiring."""
    tol = spec.get("tap.resistance_tolerance")
    r, e = value(resistance_ohm, "tap resistance"), value(expected_ohm, "tap expected resistance")
    need(e > 0, f"tap: expected {e} ohm")
    return [] if abs(r - e) <= tol * e else [f"tap {r:.2f} ohm against {e:.2f} ohm, off by more than {tol:.0%}"]


# --- section 4.5: the ring oscillator -----------------------------------------------------------
def ring(rec: dict) -> list:
    """The ring oscillates, at 1/(2 N td) within +- ring.margin."""
    need(isinstance(rec, dict), f"ring: no record ({rec!r:.60})")
    margin = spec.get("ring.margin")
    if not flag(rec, "oscillates", "ring"):
        return [f"{rec.get('stages', '?')} x {rec.get('cell', '?')} does not oscillate"]
    err = number(rec, "error", "ring")
    return [] if abs(err) <= margin else [f"ring frequency {err:+.2%} off 1/(2 N td), outside +-{margin:.0%}"]


# --- section 4.6: wiring resistance -------------------------------------------------------------
def rc_delay_met(now_ps: float, conly_ps: float) -> bool:
    """An arc with wiring R and C no slower than 1 + rc.delay_growth times its C-only figure."""
    now, ref = value(now_ps, "RC target delay"), value(conly_ps, "C-only delay")
    return now <= ref * (1 + spec.get("rc.delay_growth"))


def rc_area_met(now_um2: float, conly_um2: float) -> bool:
    """A cell's area at most 1 + rc.area_growth times its C-only layout's (1e-6 um2: the float
    product's rounding, a millionth of the areas' 0.001 um2 step)."""
    now, ref = value(now_um2, "RC target area"), value(conly_um2, "C-only area")
    return now <= ref * (1 + spec.get("rc.area_growth")) + 1e-6


def shorted(cc: dict, sh: dict) -> list:
    """The RC netlist with every wiring resistor shorted against the C-only one: every arc's
    delays, the swing and the tail current within rc.shorted_tolerance."""
    tol = spec.get("rc.shorted_tolerance")
    need(isinstance(cc, dict) and isinstance(sh, dict), "shorted: no record")
    ca, sa = field(cc, "arcs", "C-only"), field(sh, "arcs", "shorted")
    need(isinstance(ca, list) and ca and isinstance(sa, list), "shorted: no arcs")
    bad = [] if len(ca) == len(sa) else [f"{len(ca)} arcs C-only, {len(sa)} shorted"]
    for a, b in zip(ca, sa):
        x_, y_ = field(a, "tpd_ps", "C-only arc"), field(b, "tpd_ps", "shorted arc")
        need(isinstance(x_, list) and isinstance(y_, list), f"{a.get('from')}: tpd_ps is not a list")
        if len(x_) != len(y_):
            bad.append(f"{a.get('from')}: {len(x_)} edges C-only, {len(y_)} shorted")
        for x, y in zip(x_, y_):
            x, y = value(x, "C-only delay"), value(y, "shorted delay")
            need(x > 0, f"{a.get('from')}: C-only delay {x} ps")
            if not abs(y - x) <= tol * x:
                bad.append(f"{a.get('from')}: {x} -> {y} ps")
    for k in ("swing_mV", "tail_uA"):
        x, y = number(cc, k, "C-only"), number(sh, k, "shorted")
        need(x > 0, f"C-only {k} {x}")
        if not abs(y - x) <= tol * x:
            bad.append(f"{k}: {x} -> {y}")
    return bad


def source_swing(bench_mv: float, own_mv: float) -> list:
    """A reference buffer's swing in the bench (driven by the bench's sources) against its least
    swing driven by a copy of itself: below levels.swing_tolerance apart."""
    tol = spec.get("levels.swing_tolerance")
    a, b = value(bench_mv, "bench swing"), value(own_mv, "own swing")
    return [] if abs(a - b) < tol else [f"bench swing {a} mV against {b:.3f} mV driven by itself: not below {tol} mV apart"]


def bench_sources(r: dict, lv: dict) -> list:
    """A reference buffer's bench record `r` against the levels `lv` measured on that buffer
    driven by a copy of itself at the same corner and temperature (levels.measure): the bench's
    sources at those levels (source_mV, to the record's 3 decimals), and the bench swing within
    levels.swing_tolerance of the buffer's least swing over its two input states (source_swing)."""
    where = where_of(r)
    need(isinstance(lv, dict), f"{where}: no levels record")
    need((word(r, "corner"), number(r, "temp_C")) == (word(lv, "corner", "levels"), number(lv, "temp_C", "levels")),
         f"{where}: the levels record is of {where_of(lv)}")
    src = field(r, "source_mV", where)
    need(isinstance(src, dict), f"{where}: source_mV = {src!r:.60} is not a record")
    bad = []
    for k in ("high", "swing"):
        got, want = value(src.get(k), f"{where} source {k}"), round(number(lv, f"{k}_V", "levels") * 1e3, 3)
        if got != want:
            bad.append(f"{where}: source {k} {got} mV, the reference buffer's {want} mV")
    states = field(lv, "swing_by_state_V", "levels")
    need(isinstance(states, list) and states, f"{where}: no swing per input state in the levels record")
    from .bench import least_swing
    own = least_swing([value(v, "levels swing of a state") for v in states]) * 1e3
    return bad + source_swing(number(r, "swing_mV", where), own)
