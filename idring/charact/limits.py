"""The cell limits of docs/spec.md section 4, judged on bench records: one function a gate,
each returning the list of failures (empty: every record passes) and raising CannotJudge when
there is nothing to judge or a record lacks what the gate reads. The tests judge the session's
records with these, and reports/unmet.md reads the same verdicts from build/."""
from .. import design, spec
from ..verdict import CannotJudge, field, need


def _where(r: dict) -> str:
    t = r.get("temp_C")
    return f"{r.get('cell', '?')} {r.get('corner', '?')} {t if t is None or isinstance(t, str) else format(t, 'g')} C"


def swing(records: list) -> list:
    """Every CML/ECL record's least DC swing within swing.band_vt, in units of VT at the record's
    temperature (not against the rounded mV band a record carries); both edges pass at the limit."""
    need(records, "swing: no records")
    lo_vt, hi_vt = spec.floats("swing.band_vt")
    bad = []
    for r in records:
        mv, t = float(field(r, "swing_mV")), float(field(r, "temp_C"))
        x = mv / (design.vt(t) * 1e3)
        if not lo_vt <= x <= hi_vt:
            bad.append(f"{_where(r)}: swing {mv} mV = {x:.3f} VT outside {lo_vt:g}-{hi_vt:g} VT")
    return bad


def vce(records: list) -> list:
    """Every npn13G2 of the cell and of its bias cell strictly below vce.max."""
    need(records, "vce: no records")
    vmax = spec.get("vce.max")
    bad = []
    for r in records:
        for key, dev in (("max_vce_V", "max_vce_device"), ("bias_max_vce_V", "bias_max_vce_device")):
            v = float(field(r, key))
            if not v < vmax:
                bad.append(f"{_where(r)}: {r.get(dev, key)} {v} V not below {vmax} V")
    return bad


def bias_hand(records: list) -> list:
    """Every bias-sweep record's tail current within 1 +- bias.hand_band of its hand value."""
    need(records, "bias hand value: no records")
    band = spec.get("bias.hand_band")
    bad = []
    for r in records:
        tail, hand = float(field(r, "tail_uA")), float(field(r, "hand_uA"))
        need(hand > 0, f"{_where(r)}: hand value {hand} uA")
        ratio = tail / hand
        if not 1 - band <= ratio <= 1 + band:
            bad.append(f"{_where(r)}: tail {tail:.0f} uA = {ratio:.3f} x hand {hand:.0f} uA, outside 1 +- {band:g}")
    return bad
