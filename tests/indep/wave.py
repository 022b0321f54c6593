"""Waveform measurement of the independent bench, written apart from idring/charact: crossings,
10-90 % transitions between settled levels, charge integrals. Every function takes numpy arrays
(time in ps, values in V or A) and raises CannotJudge when the waveform does not hold what is
asked for (no edge, a level never settled): a measurement that finds nothing is never a zero."""
import numpy as np

from idring.verdict import need

UP, DOWN = 1, -1


def crossings(t, y, level: float, direction: int = 0) -> np.ndarray:
    """Times where y crosses `level` (linear interpolation between samples); direction UP (rising
    through the level), DOWN (falling) or 0 (either)."""
    t, y = np.asarray(t, float), np.asarray(y, float) - level
    a, b = y[:-1], y[1:]
    hit = (a < 0) & (b >= 0) if direction == UP else (a > 0) & (b <= 0) if direction == DOWN \
        else ((a < 0) & (b >= 0)) | ((a > 0) & (b <= 0))
    k = np.nonzero(hit)[0]
    return t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])


def crossing(t, y, level: float, direction: int, start: float, stop: float, what: str = "signal") -> float:
    """The first crossing of `level` in `direction` inside [start, stop]; CannotJudge when none."""
    c = crossings(t, y, level, direction)
    c = c[(c >= start) & (c <= stop)]
    need(len(c), f"{what}: no {'rising' if direction == UP else 'falling'} crossing of {level:.4g} "
                 f"between {start:.1f} and {stop:.1f} ps")
    return float(c[0])


def level_at(t, y, start: float, stop: float, what: str = "signal", settled: float | None = None) -> float:
    """The mean of y over [start, stop] (a settled level); with `settled`, CannotJudge when y moves
    by more than that inside the window (the level was not settled there)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    m = (t >= start) & (t <= stop)
    need(m.sum() >= 2, f"{what}: fewer than two samples between {start:.1f} and {stop:.1f} ps")
    w = y[m]
    if settled is not None:
        need(w.max() - w.min() <= settled, f"{what}: not settled between {start:.1f} and {stop:.1f} ps "
                                           f"(moves {w.max() - w.min():.3g}, at most {settled:.3g})")
    return float(w.mean())


def transition(t, y, before: float, after: float, start: float, stop: float, what: str = "signal",
               lo: float = 0.1, hi: float = 0.9) -> float:
    """10-90 % time (lo/hi fractions) of the edge of y from settled level `before` to settled
    level `after`, looked for inside [start, stop]: the last crossing of the first threshold before
    the first crossing of the second (ringing around a threshold does not shorten the edge)."""
    need(before != after, f"{what}: no edge (settled levels equal, {before:.4g})")
    d = UP if after > before else DOWN
    v1, v2 = before + lo * (after - before), before + hi * (after - before)
    t2 = crossing(t, y, v2, d, start, stop, what)
    c1 = crossings(t, y, v1, d)
    c1 = c1[(c1 >= start) & (c1 <= t2)]
    need(len(c1), f"{what}: no crossing of {v1:.4g} before the {hi:.0%} point at {t2:.2f} ps")
    return t2 - float(c1[-1])


def edge_transition(t, y, start: float, stop: float, pre: float, post: float, what: str = "signal",
                    lo: float = 0.1, hi: float = 0.9) -> tuple:
    """(10-90 % time, before level, after level) of the one edge of y inside [start, stop]: the
    levels are the means over the `pre` ps before `start` and the `post` ps before `stop`."""
    before = level_at(t, y, start - pre, start, what + " before the edge")
    after = level_at(t, y, stop - post, stop, what + " after the edge")
    return transition(t, y, before, after, start, stop, what, lo, hi), before, after


def integral(t, y, start: float, stop: float) -> float:
    """Trapezoid integral of y over [start, stop] (end points interpolated); units of y x ps."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    need(t[0] <= start < stop <= t[-1], f"integral over [{start}, {stop}] ps outside the run "
                                        f"[{t[0]:.1f}, {t[-1]:.1f}]")
    m = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[m], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[m], [np.interp(stop, t, y)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def edge_charge(t, i, start: float, mid: float, stop: float, pre: float, post: float) -> float:
    """Charge (units of i x ps) that flows over one edge, with the DC current before and after
    subtracted: the integral of i over [start, stop] minus i_before x (mid - start) minus
    i_after x (stop - mid), the DC currents the means over `pre` ps before start and `post` ps
    before stop, `mid` the edge's own time (the input crossing)."""
    need(start < mid < stop, f"edge at {mid} ps outside [{start}, {stop}]")
    i0 = level_at(t, i, start - pre, start, "current before the edge")
    i1 = level_at(t, i, stop - post, stop, "current after the edge")
    return integral(t, i, start, stop) - i0 * (mid - start) - i1 * (stop - mid)
