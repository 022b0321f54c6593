"""The independent Liberty bench's verdicts at their edges (docs/spec.md section 6.2): each entry
type's tolerance with a Liberty value just inside and just past it on both sides, the words that
must be equal, and the bench's reductions (largest charge and static current, the capture
boundary) in both orders. Synthetic numbers only: no simulation runs."""
import numpy as np
import pytest

from idring.verdict import CannotJudge
from indep import compare, liberty_read, measure, programme, wave

HAIR = 1e-6          # relative step "just past" a limit: far above float error, far below a digit
NUMERIC = {"cell_rise": 20.0, "fall_transition": 30.0, "capacitance": 8.0, "cell_leakage_power": 3.3,
           "area": 344.7, "rise_constraint": 0.5}


CASES = [(e, False) for e in sorted(NUMERIC)] + [("cell_rise", True), ("fall_transition", True)]   # True: CMOS output


@pytest.mark.parametrize("entry,cmos", CASES)
@pytest.mark.parametrize("scale", [1.0, 0.001, 1000.0])     # the relative and the absolute part each in charge
def test_a_value_at_the_tolerance_passes_and_a_hair_past_fails_on_each_side(entry, cmos, scale):
    m = NUMERIC[entry] * scale
    rel, ab = compare.tolerance(entry, cmos)
    lim = max(rel * abs(m), ab)
    assert lim > 0, f"{entry}: no tolerance at all"
    for side in (1, -1):
        assert compare.judge(m + side * lim, m, rel, ab)[0], (entry, side)
        assert not compare.judge(m + side * lim * (1 + 10 * HAIR), m, rel, ab)[0], (entry, side)


def test_words_must_be_equal():
    assert compare.judge("positive_unate", "positive_unate", 0, 0)[0]
    assert not compare.judge("negative_unate", "positive_unate", 0, 0)[0]
    assert not compare.judge("input", "output", 0, 0)[0]


def test_each_tolerance_catches_a_factor_of_two_both_ways():
    """At the smallest value the bench meets of each (the fastest edge, cml_buf_x4's fall, 5.6 ps;
    the smallest delay, cml_buf_x4's 3.3 ps; the smallest pin, 2.3 fF; the converter's 240 ps)."""
    for entry, cmos, m in (("cell_rise", False, 3.3), ("rise_transition", False, 5.6), ("capacitance", False, 2.3),
                           ("cell_leakage_power", False, 3.3), ("area", False, 344.7),
                           ("cell_fall", True, 650.0), ("fall_transition", True, 240.0)):
        rel, ab = compare.tolerance(entry, cmos)
        assert not compare.judge(2 * m, m, rel, ab)[0] and not compare.judge(m / 2, m, rel, ab)[0], entry


def _rec(q: float, i: float) -> dict:
    return {"charge_fC_per_V": {"A_P": q, "A_N": q / 2}, "supply_A": {"vccd": i, "vccb": i / 3}}


def test_capacitance_and_leakage_are_the_largest_in_either_order():
    lo, hi = _rec(5.0, 1.0e-3), _rec(8.0, 1.1e-3)
    for recs in ([lo, hi], [hi, lo]):
        caps = {e["pin"]: e["value"] for e in measure.capacitance_entries(recs, "A")}
        assert caps == {"A_P": 8.0, "A_N": 4.0}
        assert measure.leakage_mW(recs) == pytest.approx(3.3 * 1.1)
        assert measure.leakage_mW(recs, "vccb") == pytest.approx(3.3 * 1.1 / 3)


def _windows(offsets):
    return [programme.Window(1, o, 0.0, 0.0) for o in offsets]


def test_the_capture_boundary_is_midway_in_either_order_and_interleaving_fails():
    offs = [-1.0, -0.75, -0.5, -0.25, 0.0]
    caught = [True, True, True, False, False]
    for order in (1, -1):
        assert measure.capture_boundary(_windows(offs[::order]), caught[::order], "w") == -0.375
    with pytest.raises(CannotJudge):                                     # interleaved
        measure.capture_boundary(_windows(offs), [True, False, True, False, False], "w")
    for every in (True, False):                                          # never bracketed
        with pytest.raises(CannotJudge):
            measure.capture_boundary(_windows(offs), [every] * len(offs), "w")


def test_a_waveform_without_the_edge_cannot_be_judged():
    t = np.linspace(0.0, 100.0, 401)
    flat = np.zeros_like(t)
    with pytest.raises(CannotJudge):
        wave.crossing(t, flat, 0.5, wave.UP, 0.0, 100.0)
    with pytest.raises(CannotJudge):
        wave.transition(t, flat, 0.0, 0.0, 0.0, 100.0)
    with pytest.raises(CannotJudge):
        wave.integral(t, flat, -10.0, 50.0)


def test_a_ramp_gives_its_own_transition_and_a_step_of_charge_its_charge():
    t = np.linspace(0.0, 200.0, 2001)
    y = np.clip((t - 50.0) / 25.0, 0.0, 1.0)                       # 0 -> 1 over 25 ps
    assert wave.transition(t, y, 0.0, 1.0, 0.0, 200.0) == pytest.approx(20.0, abs=1e-6)
    assert wave.transition(t, 1 - y, 1.0, 0.0, 0.0, 200.0) == pytest.approx(20.0, abs=1e-6)
    i = 1e-3 * ((t > 60) & (t < 70)) + 2e-6 * (t > 65) + 1e-6      # 10 fC pulse on a DC step
    assert wave.edge_charge(t, i, 40.0, 65.0, 190.0, 20.0, 20.0) == pytest.approx(1e-2, rel=2e-2)


LIB = """library (x) {
  cell (cml_buf_x1) {
    area : 10;
    pin (Z_P) {
      direction : output;
      timing () {
        related_pin : "A_P";
        timing_sense : positive_unate;
        cell_rise (t) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); }
      }
    }
  }
}
"""
RISE = {"entry": "cell_rise", "pin": "Z_P", "related": "A_P", "timing_type": None, "value": 3.0, "unit": "ps"}


def test_the_liberty_reader_gives_the_compared_grid_point():
    r, = compare.compare(liberty_read.parse(LIB), "cml_buf_x1", [RISE])
    assert r["liberty"] == 3.0 and r["ok"]          # [0][2]: slew index 0, load index 2, not [2][0]


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("cell (cml_buf_x1)", "cell (other)"),       # no such cell
    lambda t: t.replace("cell_rise (t)", "cell_fall (t)"),           # no such table
    lambda t: t.replace('related_pin : "A_P"', 'related_pin : "B_P"'),  # no such arc
    lambda t: t.replace('"1, 2, 3"', '"1, 2"'),                      # no grid point [0][2]
    lambda t: t.replace("3\"", "3.x\""),                             # not a number
    lambda t: t[:t.index("timing")],                                 # braces never closed
    lambda t: "",                                                    # empty
])
def test_an_entry_the_liberty_lacks_or_garbles_cannot_be_judged(damage):
    with pytest.raises(CannotJudge):
        compare.compare(liberty_read.parse(damage(LIB)), "cml_buf_x1", [RISE])
