"""The normalisation under which a committed view equals the regenerated one.

LEF is compared byte for byte: it is geometry from a deterministic GDS.

Liberty and Verilog carry simulated numbers (4 significant digits). ngspice is deterministic
on one machine, but another CPU may take other libm code paths, and one ulp there can flip the
last written digit of a rounded delay. So: every character outside numbers must be equal, and
the numbers must be in the same places and agree to REL or ABS (docs/spec.md section 6,
views.compare_rel and views.compare_abs), whichever is larger; a difference equal to that bound
agrees. A real change (a resized device, another load, a moved grid point, a hand edit) moves
numbers further than that. A line added or removed anywhere, blank lines included, is a
difference; an empty text on either side cannot be compared (CannotJudge).
"""
import re

from .. import spec
from ..verdict import CannotJudge

REL = spec.get("views.compare_rel")      # docs/spec.md section 6
ABS = spec.get("views.compare_abs")
_NUM = re.compile(r"(?<![\w.])[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?(?![\w.])")
_ULP = 1e-9       # the float error of the subtraction itself, far below any written digit


def numbers_agree(u: float, v: float, rel: float = REL) -> bool:
    """Two numbers agree when they differ by at most the larger of rel x the larger magnitude
    and ABS."""
    tol = max(rel * max(abs(u), abs(v)), ABS)
    return abs(u - v) <= tol * (1 + _ULP)


def differences(committed: str, fresh: str, rel: float = REL) -> list:
    """[(line number, committed line, fresh line)] where the texts differ beyond the normalisation;
    a line on one side only is given as None on the other."""
    if not (committed or "").strip():
        raise CannotJudge("the committed text is missing or empty: nothing to compare")
    if not (fresh or "").strip():
        raise CannotJudge("the regenerated text is missing or empty: nothing to compare")
    a, b = committed.splitlines(), fresh.splitlines()
    out = []
    for k in range(max(len(a), len(b))):
        x = a[k] if k < len(a) else None
        y = b[k] if k < len(b) else None
        if x == y:
            continue
        if x is None or y is None or _NUM.sub("#", x) != _NUM.sub("#", y):
            out.append((k + 1, x, y))
            continue
        if not all(numbers_agree(float(p), float(q), rel) for p, q in zip(_NUM.findall(x), _NUM.findall(y))):
            out.append((k + 1, x, y))
    return out
