"""A cell's DC output levels against its family buffer's (docs/spec.md 4.8, levels.match).

A cell that puts out the library's levels without being its buffer (a tie cell, cmos2cml_x1)
must sit where the buffer sits: each rail's DC level, high and low, within levels.match of the
same rail state of the family's buffer (cml_buf_x1 for CML pins, ecl_buf_x1 for ECL) measured
at the same corner and temperature. The buffer's levels are levels.measure's record (the
reference buffer driven and loaded by copies of itself, build/sim/levels/): the levels every
bench's sources already swing between.

    levels    = {"high_V": ..., "low_V": ...}         the cell's two rails, one DC state
    reference = levels.measure(corner, temp, level)   {"corner", "temp_C", "high_V", "low_V", ...}
    judge(levels, reference, where)  -> failures ([] passes; "at most": equal to the limit passes)
    diffs_mV(levels, reference)      -> {"high": cell - buffer, "low": cell - buffer} in mV
    check(records)                   -> judge() over bench records that carry both ("levels",
                                        "reference"), as limits.py's gates do
    worst(records, rail)             -> (difference mV, record) furthest from its reference

Every function raises CannotJudge when a level is missing or not a number, or when the
reference is of another corner or temperature than the record it is set against."""
from .. import spec
from ..verdict import CannotJudge, field, need
from . import limits

RAILS = ("high", "low")
# the levels records carry volts to 6 decimals (1 uV): a difference is judged at that
# resolution, so a float's last bit never decides a case that sits on the limit
RESOLUTION_MV = 3


def limit_mV() -> float:
    return float(spec.get("levels.match"))


def _level(d, rail: str, what: str) -> float:
    need(isinstance(d, dict), f"{what}: no levels ({d!r:.60})")
    return limits.number(d, f"{rail}_V", what)


def diffs_mV(levels: dict, reference: dict, where: str = "") -> dict:
    """{rail: cell level - reference level, mV, rounded to the records' 1 uV} for both rails."""
    return {rail: round((_level(levels, rail, where or "levels") - _level(reference, rail, f"{where} reference"))
                        * 1e3, RESOLUTION_MV) for rail in RAILS}


def judge(levels: dict, reference: dict, where: str = "") -> list:
    """Failures of one DC state: each rail of `levels` against the same rail of `reference`,
    |difference| at most levels.match mV. When both name their corner and temperature they
    must be the same condition."""
    need(isinstance(reference, dict), f"{where}: no reference levels ({reference!r:.60})")
    for k in ("corner", "temp_C"):
        if isinstance(levels, dict) and k in levels and k in reference:
            need(levels[k] == reference[k] if k == "corner" else
                 limits.number(levels, k, where) == limits.number(reference, k, where),
                 f"{where}: levels of {levels[k]!r} set against a reference of {reference[k]!r}")
    lim = limit_mV()
    bad = []
    for rail, d in diffs_mV(levels, reference, where).items():
        if not abs(d) <= lim:
            bad.append(f"{where}: {rail} rail {_level(levels, rail, where):.6f} V, "
                       f"{d:+.3f} mV from {reference.get('reference', 'the buffer')}'s "
                       f"{_level(reference, rail, where):.6f} V, over {lim:g} mV")
    return bad


def worst(records: list, rail: str) -> tuple:
    """(difference in mV, record) of the record whose `rail` sits furthest from its reference
    (the greatest |difference|; the first of equals)."""
    need(rail in RAILS, f"levels match: no rail {rail!r}")
    need(isinstance(records, (list, tuple)) and len(records) > 0, "levels match: no records")
    best = None
    for r in records:
        where = limits.where_of(r)
        d = diffs_mV(field(r, "levels", where), field(r, "reference", where), where)[rail]
        if best is None or abs(d) > abs(best[0]):
            best = (d, r)
    return best


def check(records: list) -> list:
    """judge() on every record: each holds "levels" (its rails) and "reference" (its family
    buffer's levels record at the record's corner and temperature)."""
    need(isinstance(records, (list, tuple)) and len(records) > 0, "levels match: no records")
    bad = []
    for r in records:
        need(isinstance(r, dict), f"levels match: a record is {r!r:.60}")
        where = limits.where_of(r)
        lv, ref = field(r, "levels", where), field(r, "reference", where)
        need(isinstance(lv, dict), f"{where}: levels = {lv!r:.60} is not a record")
        for k in ("corner", "temp_C"):
            need(k in ref, f"{where}: the reference names no {k}")
        need(ref["corner"] == r.get("corner") and limits.number(ref, "temp_C", where) == limits.number(r, "temp_C"),
             f"{where}: its reference is of {limits.where_of(ref)}")
        bad += judge(lv, ref, where)
    return bad


__all__ = ["CannotJudge", "RAILS", "check", "diffs_mV", "judge", "limit_mV", "worst"]
