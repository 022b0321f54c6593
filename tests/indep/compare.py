"""Each measured entry of the independent bench against the Liberty entry of that type, within
the tolerances of docs/spec.md section 6.2. The verdict is a function of the numbers alone
(judge); the Liberty value is read with the bench's own reader (liberty_read)."""
import json
from pathlib import Path

from idring import cells, paths, spec
from idring.verdict import CannotJudge

from . import liberty_read as lr
from . import programme

LIB = paths.ROOT / "views" / "lib"
CONDITIONS = (("typ", 27.0), ("slow", 125.0))
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_ULP = 1e-9      # the float error of the comparison itself, far below every tolerance


def tolerance(name: str, cmos: bool = False) -> tuple:
    """(relative, absolute) tolerance of an entry type, docs/spec.md section 6.2; `cmos`: the
    converter's CMOS output's delays and transitions (their own rows)."""
    kind = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
            "fall_transition": "transition", "rise_constraint": "constraint",
            "fall_constraint": "constraint"}.get(name, name)
    if cmos and kind in ("delay", "transition"):
        kind = f"cmos_{kind}"
    return spec.get(f"indep.{kind}_rel"), spec.get(f"indep.{kind}_abs")


def judge(liberty, measured, rel: float, ab: float) -> tuple:
    """(ok, relative error): a word must be equal; a number within the larger of rel x |measured|
    and ab of the measured value (equal to the tolerance passes)."""
    if isinstance(measured, str):
        return liberty == measured, 0.0 if liberty == measured else 1.0
    err = abs(liberty - measured)
    return err <= max(rel * abs(measured), ab) * (1 + _ULP), err / abs(measured) if measured else float("inf")


def lib_path(corner: str, temp: float) -> Path:
    t = f"m{abs(temp):g}" if temp < 0 else f"{temp:g}"
    return LIB / f"idring_{corner}_3p30V_{t}C.lib"


def liberty_value(lib: lr.Group, cell: str, e: dict):
    """The Liberty entry a measured entry stands for (tables at the compared grid point)."""
    where = f"{cell} {e['pin'] or ''} {e['entry']} ({e['related'] or '-'})"
    c = lr.cell(lib, cell)
    if e["pin"] is None:
        return lr.number(c, e["entry"], where)
    p = lr.pin(c, e["pin"])
    if e["entry"] == "capacitance":
        return lr.number(p, "capacitance", where)
    if e["entry"] == "direction":
        return p.attr("direction", where)
    t = lr.timing(p, e["related"], e["timing_type"])
    if e["entry"] == "timing_sense":
        return t.attr("timing_sense", where)
    rows = lr.table(t, e["entry"], where)
    if e["entry"] in ("rise_constraint", "fall_constraint"):
        return rows[0][0]
    i, j = programme.SLEW_INDEX, programme.LOAD_INDEX
    if not (i < len(rows) and j < len(rows[i])):
        raise CannotJudge(f"{where}: no grid point [{i}][{j}]")
    return rows[i][j]


def compare(lib: lr.Group, cell: str, entries: list) -> list:
    """Every entry with its Liberty value and verdict; a Liberty without the entry raises."""
    out = []
    cmos_pins = set(cells.get(cell).cmos_outputs)
    for e in entries:
        rel, ab = (0.0, 0.0) if isinstance(e["value"], str) else tolerance(e["entry"], e["pin"] in cmos_pins)
        lv = liberty_value(lib, cell, e)
        ok, err = judge(lv, e["value"], rel, ab)
        out.append({**e, "liberty": lv, "error_rel": err, "tol_rel": rel, "tol_abs": ab, "ok": bool(ok)})
    return out


def failures(results: list) -> list:
    return [f"{r['pin'] or 'cell'} {r['entry']} ({r['related'] or '-'}{', ' + r['timing_type'] if r['timing_type'] else ''}): "
            f"Liberty {r['liberty']}, measured {r['value'] if isinstance(r['value'], str) else round(r['value'], 4)}"
            for r in results if not r["ok"]]


ABSOLUTE = ("rise_constraint", "fall_constraint")     # near zero: their disagreement in ps


def entry_type(r: dict) -> str:
    """The entry type a result counts under in the largest-disagreement note."""
    if r.get("timing_type"):
        return f"{r['entry']} ({r['timing_type']})"
    return r["entry"]


def largest_disagreement(results: list) -> dict:
    """{entry type: (largest disagreement, where)} over results of one or more records: relative,
    in ps for setup/hold (ABSOLUTE), 0 or 1 for a word."""
    out = {}
    for r in results:
        if isinstance(r["value"], str):
            err = 0.0 if r["ok"] else 1.0
        elif r["entry"] in ABSOLUTE:
            err = abs(r["liberty"] - r["value"])
        else:
            err = r["error_rel"]
        k = entry_type(r)
        where = f"{r.get('cell', '?')} {r.get('corner', '?')} {r.get('temp_C', '?')} {r['pin'] or ''} {r['related'] or ''}"
        if k not in out or err > out[k][0]:
            out[k] = (err, where.strip())
    return out


def record_path(cell: str, corner: str, temp: float) -> Path:
    return paths.BUILD / "checks" / "indep" / f"{cell}_{corner}_{temp:g}.json"


def save(cell: str, corner: str, temp: float, results: list) -> Path:
    rows = [{**r, "cell": cell, "corner": corner, "temp_C": temp} for r in results]
    return paths.write_text(record_path(cell, corner, temp), json.dumps(rows, indent=1))


def read_saved() -> list:
    """Every saved result of build/checks/indep (for the largest-disagreement note)."""
    return [r for p in sorted((paths.BUILD / "checks" / "indep").glob("*.json")) for r in json.loads(p.read_text())]


def note(results: list) -> str:
    """The largest disagreement per entry type, one line each (relative; setup/hold in ps)."""
    lines = []
    for k, (err, where) in sorted(largest_disagreement(results).items()):
        size = f"{err:.3g} ps" if k.split()[0] in ABSOLUTE else f"{err:.2%}"
        lines.append(f"{k}: {size} ({where})")
    return "\n".join(lines)


if __name__ == "__main__":        # python -m indep.compare (from tests/): the note from build/checks/indep
    print(note(read_saved()))
