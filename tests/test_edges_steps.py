"""The step criteria of the clocked and converter benches at their edges (docs/spec.md 4.2
cmos.logic_levels, 4.3 seq.step_swing, 4.1 swing.band_vt for the divider): a state or a step
just inside counts, just past does not."""
import pytest

from idring import design, spec, tech
from idring.charact import cmosbench, seqbench

LOW, HIGH = (f * tech.VDD for f in spec.floats("cmos.logic_levels"))
EPS = 1e-6


@pytest.mark.parametrize("v,want", [(HIGH + EPS, 1), (HIGH, None), (LOW, None), (LOW - EPS, 0),
                                    ((LOW + HIGH) / 2, None), (tech.VDD, 1), (0.0, 0)])
def test_a_converter_output_level_at_its_edges(v, want):
    assert cmosbench.level(v) == want


@pytest.mark.parametrize("rises,zmin,zmax,ok", [
    (cmosbench.CHECK, LOW - EPS, HIGH + EPS, True),
    (cmosbench.CHECK - 1, LOW - EPS, HIGH + EPS, False),     # a period missed
    (cmosbench.CHECK + 1, LOW - EPS, HIGH + EPS, False),     # an extra edge
    (cmosbench.CHECK, LOW, HIGH + EPS, False),               # never reached low
    (cmosbench.CHECK, LOW - EPS, HIGH, False),               # never reached high
    (cmosbench.CHECK, HIGH + EPS, LOW - EPS, False),         # least and greatest exchanged
])
def test_a_converter_rate_step_at_its_edges(rises, zmin, zmax, ok):
    assert cmosbench.rate_step_ok(rises, zmin, zmax) is ok


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_the_step_swing_follows_temperature(temp):
    want = spec.get("seq.step_swing") * design.SWING * (temp + 273.15) / design.T_NOM_K
    assert seqbench.step_swing(temp) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_a_divider_step_swings_at_least_the_band_edge(temp):
    """docs/spec.md 4.1 swing.band_vt (low edge) as the divider step's swing: 6 VT at T."""
    assert seqbench.divider_swing(temp) == pytest.approx(design.BAND_VT[0] * design.vt(temp), rel=1e-12)
    assert seqbench.divider_swing(27.0) * 1e3 == pytest.approx(design.band_mv(27.0)[0], abs=0.05)


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_a_divider_step_at_its_edges(temp):
    s, n = seqbench.divider_swing(temp), seqbench.CHECK // 2
    assert seqbench.divider_step_ok(n, s, temp)                  # the band edge itself passes
    assert not seqbench.divider_step_ok(n, s - EPS, temp)
    assert not seqbench.divider_step_ok(n - 1, s, temp)
    assert not seqbench.divider_step_ok(n + 1, s, temp)


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_a_latch_is_settled_only_when_every_window_is(temp):
    s = seqbench.step_swing(temp)
    good = [s + EPS, -(s + EPS), s * 2, -s * 2]
    assert seqbench.latch_settled(good, temp)
    for k in range(len(good)):                   # one window of four at the edge, either sign
        for v in (s, -s):
            bad = list(good)
            bad[k] = v
            assert not seqbench.latch_settled(bad, temp), (k, v)
    assert not seqbench.latch_settled([], temp)    # no window: nothing settled


@pytest.mark.parametrize("sign", [1, -1])
def test_a_held_state_is_at_rest_up_to_the_stated_current(sign):
    """docs/spec.md 4.3 pincap.hold_leak_max: the limit itself passes, a hair more fails, on
    one probe of several and either sign; no reading at all is not at rest."""
    from idring.charact import pincap
    lim = pincap.FORCE_LEAK_A
    assert pincap.at_rest([0.0, sign * lim, sign * lim / 2])
    assert not pincap.at_rest([0.0, sign * lim * (1 + 1e-6), sign * lim / 2])
    assert not pincap.at_rest([])
