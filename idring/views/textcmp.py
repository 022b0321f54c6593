"""The normalisation under which a committed view equals the regenerated one.

LEF is compared byte for byte: it is geometry from a deterministic GDS.

Liberty and Verilog carry simulated numbers (4 significant digits). ngspice is deterministic
on one machine, but another CPU may take other libm code paths, and one ulp there can flip the
last written digit of a rounded delay. So: every character outside numbers must be equal, and
the numbers must be in the same places and agree to REL (0.1 %) or ABS (0.001, the finest
rounding step of the records: ps, fF, mW to 3 decimals), whichever is larger. A real change
(a resized device, another load, a moved grid point, a hand edit) moves numbers further than
that; a test shows that a value moved by 1 % is reported.
"""
import re

from .. import spec

REL = spec.get("views.compare_rel")      # docs/spec.md 6
ABS = spec.get("views.compare_abs")
_NUM = re.compile(r"(?<![\w.])[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?(?![\w.])")


def differences(committed: str, fresh: str, rel: float = REL) -> list:
    """[(line number, committed line, fresh line)] where the texts differ beyond the normalisation."""
    a, b = committed.splitlines(), fresh.splitlines()
    out = []
    for k in range(max(len(a), len(b))):
        x = a[k] if k < len(a) else ""
        y = b[k] if k < len(b) else ""
        if x == y:
            continue
        if _NUM.sub("#", x) != _NUM.sub("#", y):
            out.append((k + 1, x, y))
            continue
        for p, q in zip(_NUM.findall(x), _NUM.findall(y)):
            u, v = float(p), float(q)
            tol = max(rel * max(abs(u), abs(v)), ABS)
            if abs(u - v) > tol * (1 + 1e-9):
                out.append((k + 1, x, y))
                break
    return out
