"""The independent bench's measurement: one ngspice run per cell and condition (the latch one
more, its setup/hold sweep), read into Liberty-shaped entries
{"entry", "pin", "related", "timing_type", "value", "unit"}: what each Liberty entry should say
(the meaning of each: the semantics the bench is written to, stated in docs/spec.md section 6.2)."""
import json
from pathlib import Path

import numpy as np

from idring import cells, paths
from idring.charact import levels, ngspice
from idring.verdict import need

from . import deck, programme, wave

WORK = paths.BUILD / "checks" / "indep"
PRE, POST = 30.0, 30.0      # ps: the settled-level windows before an edge and before its window's end
CHARGE_LEAD = 40.0          # ps: a charge window opens this long before the input's mid-point


def run_waves(cell, corner: str, temp: float, prog, loads: dict, tag: str, fanout: dict | None = None) -> dict:
    """Write and run one deck (its own folder per tag, named indep_<tag>: the runner's log and
    `idring profile` count its time under "indep"); {vector: array}, time as "t" in ps."""
    text = deck.write(cell, corner, temp, prog, loads, deck.vectors(cell, prog, loads), fanout=fanout)
    wd = WORK / "runs" / f"{cell.name}_{corner}_{temp:g}" / f"indep_{tag}"
    ngspice.run(text, wd, tag)
    d = ngspice.read_wrdata(wd / "tran.txt")
    need(d, f"{cell.name} {corner} {temp} C: the run wrote no vectors")
    need("time" in d, f"{wd}/tran.txt: no time column")
    d["t"] = d.pop("time") * 1e12
    return d


def output_pairs(cell) -> list:
    """[(true rail, complementary rail or None)] of the cell's outputs, Liberty pin names."""
    return [(f"{o}_P", f"{o}_N") for o in cell.outputs] + [(z, None) for z in cell.cmos_outputs]


def _diff(w, cell, pin: str):
    """An input's signal about its switching point: a pair's difference, a CMOS pin less VDD/2."""
    if pin in cell.cmos_inputs:
        return w[f"v({pin.lower()})"] - deck.VDD / 2
    return w[f"v({pin.lower()}_p)"] - w[f"v({pin.lower()}_n)"]


def event_record(cell, w, ev, prog) -> dict:
    """Delay, direction and each output rail's own transition (and levels) of one input edge; the
    charge into each rail of the edge's input pair; the DUT's supply currents before it."""
    t, ramp = w["t"], prog.ramp()
    where = f"{cell.name} {ev.pin} edge at {ev.mid:g} ps"
    t_in = wave.crossing(t, _diff(w, cell, ev.pin), 0.0, 0, ev.mid - ramp, ev.mid + ramp, where + " (input)")
    start = ev.mid - ramp / 2 - 1.0
    rec = {"t_in": t_in, "in_up": bool(np.interp(t_in + ramp, t, _diff(w, cell, ev.pin)) > 0),
           "rails": {}, "charge_fC_per_V": {}, "supply_A": {}}
    (zp, zn), = output_pairs(cell)
    if zn is not None:
        d = w[f"v({zp.lower()})"] - w[f"v({zn.lower()})"]
        mid_level = 0.0
    else:                              # a CMOS output: its crossing of VDD/2
        d, mid_level = w[f"v({zp.lower()})"], deck.VDD / 2
    c = wave.crossings(t, d, mid_level)
    c = c[(c >= start) & (c <= ev.end)]
    need(len(c), f"{where}: the output never crosses")
    k = int(np.searchsorted(t, c[0]))
    rec["up"] = bool(d[min(k, len(d) - 1)] > mid_level)
    rec["delay"] = float(c[0]) - t_in
    for rail in (zp, zn):
        if rail is None:
            continue
        tr, lo_, hi_ = wave.edge_transition(t, w[f"v({rail.lower()})"], start, ev.end, PRE, POST, f"{where}: {rail}")
        rec["rails"][rail] = {"transition": tr, "rises": hi_ > lo_, "before": lo_, "after": hi_}
    lev_swing = w["_swing"]
    if ev.pin in cell.cmos_inputs:        # a CMOS pin: its charge over its own full swing, VDD
        key = f"i(vi{ev.pin.lower()})"
        if key in w:
            q = wave.edge_charge(t, w[key], ev.mid - CHARGE_LEAD, t_in, ev.end, PRE, POST)
            rec["charge_fC_per_V"][ev.pin] = abs(q) * 1e3 / deck.VDD
    for s in "PN" if ev.pin not in cell.cmos_inputs else ():
        key = f"i(vi{ev.pin.lower()}{s.lower()})"
        if key in w:
            q = wave.edge_charge(t, w[key], ev.mid - CHARGE_LEAD, t_in, ev.end, PRE, POST)
            rec["charge_fC_per_V"][f"{ev.pin}_{s}"] = abs(q) * 1e3 / lev_swing
    for src in ("vccd", "vccb", "vddd"):
        key = f"i({src})"
        if key in w:
            rec["supply_A"][src] = -wave.level_at(t, w[key], ev.mid - CHARGE_LEAD - PRE, ev.mid - CHARGE_LEAD)
    return rec


def entry(name, pin, value, unit, related=None, timing_type=None) -> dict:
    return {"entry": name, "pin": pin, "related": related, "timing_type": timing_type,
            "value": value, "unit": unit}


def arc_entries(cell, recs: list, in_pin: str, clocked: bool) -> list:
    """The timing entries of the arcs from in_pin's pair to every output rail, from its edges: a
    gate-like arc (timing_sense; related X_P and X_N) or a clock arc (rising_edge, related CK_P)."""
    ups = [r for r in recs if r["up"]]
    downs = [r for r in recs if not r["up"]]
    need(ups and downs, f"{cell.name} {in_pin}: the measured edges do not move the output both ways")
    up, down = ups[0], downs[0]
    out = []
    for zp, zn in output_pairs(cell):
        for rail, rise_ev, fall_ev in ((zp, up, down), (zn, down, up)):
            if rail is None:
                continue
            need(rise_ev["rails"][rail]["rises"] and not fall_ev["rails"][rail]["rises"],
                 f"{cell.name} {rail}: its own edges do not follow the differential output")
            vals = {"cell_rise": rise_ev["delay"], "cell_fall": fall_ev["delay"],
                    "rise_transition": rise_ev["rails"][rail]["transition"],
                    "fall_transition": fall_ev["rails"][rail]["transition"]}
            if clocked:
                out += [entry(k, rail, v, "ps", f"{in_pin}_P", "rising_edge") for k, v in vals.items()]
                continue
            # positive_unate on the true rail when it rises with the input's true rail
            rising_in = [r for r in recs if r["in_up"]]
            need(rising_in, f"{cell.name} {in_pin}: no rising input edge measured")
            pos = rising_in[0]["up"] == (rail == zp)
            related_pins = (((in_pin, pos),) if in_pin in cell.cmos_inputs       # a CMOS input: one pin
                            else ((f"{in_pin}_P", pos), (f"{in_pin}_N", not pos)))
            for related, p in related_pins:
                out += [entry(k, rail, v, "ps", related) for k, v in vals.items()]
                out.append(entry("timing_sense", rail, "positive_unate" if p else "negative_unate", "", related))
    return out


def capacitance_entries(recs: list, pin: str, cmos: bool = False) -> list:
    """Each rail's large-signal capacitance: the larger charge / swing over the pin's edges (a
    CMOS pin: its one pin's charge over VDD)."""
    rails = [pin] if cmos else [f"{pin}_{s}" for s in "PN"]
    return [entry("capacitance", r_, max(r["charge_fC_per_V"][r_] for r in recs), "fF") for r_ in rails]


def leakage_mW(recs: list, src: str = "vccd") -> float:
    """VCC x the largest settled current of supply `src` over the states before the edges, mW; the
    DUT's (vccd) with VDD x its own current added (the converter's CMOS side)."""
    def power(r):
        extra = deck.VDD * r["supply_A"].get("vddd", 0.0) if src == "vccd" else 0.0
        return deck.VCC * r["supply_A"][src] + extra
    return max(power(r) for r in recs) * 1e3


def area_um2(name: str) -> float:
    """Width x height of the cell's prBoundary (189/4) in its built GDS (fo1.gds_boundary)."""
    from . import fo1
    return fo1.gds_boundary(name)["area_um2"]


def measure(name: str, corner: str, temp: float) -> dict:
    """{"cell", "corner", "temp_C", "entries": [...], "bias_entries": [...] (cml_buf_x1 only)}."""
    cell = cells.get(name)
    prog, events = programme.for_cell(cell)
    _, load = programme.grid_point(cell)
    loads = {rail: load for pair in output_pairs(cell) for rail in pair if rail}
    w = run_waves(cell, corner, temp, prog, loads, "bench")
    w["_swing"] = levels.measure(corner, temp, cell.level)["swing_V"]
    recs = [(ev, event_record(cell, w, ev, prog)) for ev in events]
    ents = [entry("area", None, area_um2(name), "um2")]
    for pin in dict.fromkeys(ev.pin for ev, _ in recs):
        mine = [r for ev, r in recs if ev.pin == pin]
        clocked = cell.sequential and pin == "CK"
        ents += arc_entries(cell, mine, pin, bool(clocked))
        ents += capacitance_entries(mine, pin, pin in cell.cmos_inputs)
    if cell.sequential == "div2":
        t = w["t"]
        m = t >= events[0].mid - programme.START_PS
        ents.append(entry("cell_leakage_power", None, float(np.median(-w["i(vccd)"][m])) * deck.VCC * 1e3, "mW"))
    else:
        ents.append(entry("cell_leakage_power", None, leakage_mW([r for _, r in recs]), "mW"))
    out = {"cell": name, "corner": corner, "temp_C": temp, "entries": ents,
           "events": [{"pin": ev.pin, "mid": ev.mid, "role": ev.role, **r} for ev, r in recs]}
    if name == "cml_buf_x1":          # cml_bias with one cml_buf_x1 tail on VB: this very deck
        out["bias_entries"] = [entry("area", None, area_um2(deck.BIAS), "um2"),
                               entry("cell_leakage_power", None, leakage_mW([r for _, r in recs], "vccb"), "mW")]
    return out


# The setup sweep's load: what the Liberty scalar stands for, fan-out of one: a copy of the latch
# with D on Q, on the same clock. The boundary moves with Q's load (Q is the latch's storage node):
# at D rising, d* +1.0 ps at 3 fF per rail, -0.9 ps at 10 fF, below -3 ps at 40 fF.
FANOUT = {"D_P": "q_p", "D_N": "q_n", "Q_P": "fq_p", "Q_N": "fq_n"}


def capture_boundary(wins: list, captured: list, where: str) -> float:
    """d*: the offset midway between the latest window that captured the new value and the
    earliest that kept the old one; CannotJudge unless every capture lies before every keep."""
    cap = [w.offset for w, c in zip(wins, captured) if c]
    keep = [w.offset for w, c in zip(wins, captured) if not c]
    need(cap and keep, f"{where}: the sweep does not bracket the boundary (captured at {cap}, kept at {keep})")
    need(max(cap) < min(keep), f"{where}: captures and keeps interleave (captured {cap}, kept {keep})")
    return (max(cap) + min(keep)) / 2


def setup_hold(corner: str, temp: float) -> list:
    """The latch's setup_falling and hold_falling entries (D_P related CK_P) from its own sweep."""
    cell = cells.get("cml_latch_x1")
    prog, wins = programme.setup_sweep(cell)
    w = run_waves(cell, corner, temp, prog, {"Q_P": 0.0, "Q_N": 0.0}, "setup", fanout=FANOUT)
    dq = w["v(q_p)"] - w["v(q_n)"]
    out = []
    for new, name in ((1, "rise_constraint"), (0, "fall_constraint")):
        mine = [x for x in wins if x.new == new]
        got = [wave.level_at(w["t"], dq, x.sample - 5, x.sample + 5) for x in mine]
        need(all(abs(g) > 0.05 for g in got), f"latch {corner} {temp} C: a window's Q settled to neither value")
        dstar = capture_boundary(mine, [(g > 0) == bool(new) for g in got], f"latch {corner} {temp} C D {'rising' if new else 'falling'}")
        out += [entry(name, "D_P", -dstar, "ps", "CK_P", "setup_falling"),
                entry(name, "D_P", dstar, "ps", "CK_P", "hold_falling")]
    return out


def save(rec: dict, path: Path) -> Path:
    return paths.write_text(path, json.dumps(rec, indent=1, default=float))
