"""Which output edge is the slower one, as the circuit sets it, checked on a Liberty text.

A CML output rail hangs on a load resistor: it rises through the resistor (an RC edge, 10-90 %
in 2.2 RC) and falls as the tail current pulls it down (0.8 of the swing at I/C), so it rises
slower than it falls, at every input transition and load. An ECL output rail is an emitter
follower: it rises as fast as the follower pushes and falls only as fast as its sink current
pulls, so with the fastest input transition into the largest load its fall is the slower edge;
elsewhere the follower's input edge, a CML one, decides, and with a 45 ps input into 40 fF the
two edges come out within a per cent of each other either way (ecl_aoi21_x1 B1, slow 125 C:
35.7 and 35.6 ps), so that is no rule. Each output pin's timing groups are read, the complementary rail's
too: a Liberty that gives Z_N the true rail's transitions exchanged breaks this order. The
converter's CMOS output has no such rule and is not judged; nor has a CMOS input's CML output
(cmos2cml_x1): its pair's bases are not driven by a CML edge but pulled down by nmos and up by
resistors from a CMOS input, so Z_N's fall follows P1 rising through its pull-up (an RC edge):
Z_N falls slower than it rises from 27 C up (typ 125 C, 60 ps, 10 fF: rise 45.5 ps, fall
77.0 ps), faster at -40 C (37.8 and 21.8 ps). Its transitions are compared with the independent
bench (tests/indep) instead."""
import re

from ..cells import get
from ..verdict import CannotJudge, need
from .libcheck import cell_block


def _values(group: str, table: str) -> list:
    m = re.search(re.escape(table) + r" \(\w+\) \{\s*values \((.*?)\);", group, re.S)
    need(m, f"no {table} table")
    try:
        return [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', m.group(1))]
    except ValueError:
        raise CannotJudge(f"{table}: a value is not a number") from None


def _output_groups(body: str):
    """(pin, related pin, timing group text) of every timing group of every output pin."""
    for pm in re.finditer(r"\n    pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
        if "direction : output;" not in pm.group(2):
            continue
        for tm in re.finditer(r"timing \(\) \{(.*?)\n      \}", pm.group(2), re.S):
            rel = re.search(r'related_pin : "(\w+)";', tm.group(1))
            yield pm.group(1), rel.group(1) if rel else "?", tm.group(1)


def problems(text: str, cells: list) -> list:
    """Every output timing group of `cells` whose transitions break the order above; [] when
    none does. A cell, pin or table missing is CannotJudge, never a pass."""
    out = []
    for name in cells:
        spec = get(name)
        if spec.cmos_outputs or spec.cmos_inputs or not spec.outputs:
            continue
        try:
            body = cell_block(text, name)
        except KeyError:
            raise CannotJudge(f"Liberty: no cell {name}") from None
        groups = list(_output_groups(body))
        need(groups, f"{name}: no output timing group")
        for pin, rel, g in groups:
            rise, fall = _values(g, "rise_transition"), _values(g, "fall_transition")
            need(len(rise) == len(fall) and rise, f"{name}.{pin} ({rel}): rise and fall tables differ in shape")
            if spec.family == "ecl":
                bad = [(0, len(rise[0]) - 1)] if fall[0][-1] < rise[0][-1] else []
                rule = ("falls faster than it rises with the fastest input into the largest load (an emitter "
                        "follower's fall is the slower edge)")
            else:
                bad = [(i, j) for i, (r, f) in enumerate(zip(rise, fall)) for j, (a, b) in enumerate(zip(r, f)) if a < b]
                rule = "rises faster than it falls (a load resistor's rise is the slower edge)"
            if bad:
                out.append(f"{name}.{pin} related {rel}: {rule} at grid points {bad}")
    return out
